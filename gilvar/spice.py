"""One ngspice batch run in a folder of its own, with the kit's .spiceinit and one thread."""
import os
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def batch(text, folder, deck="deck.sp", program="ngspice", timeout=None):
    """The finished process of one batch run of text in folder; its output is kept in run.log there, and a run
    that does not start or does not end with 0 raises."""
    folder = Path(folder)
    (folder / deck).write_text(text)
    try:
        (folder / ".spiceinit").write_text((kit() / ".spiceinit").read_text() + "set num_threads=1\n")
    except OSError as error:
        raise SimulationError(f"cannot write the .spiceinit from {kit()}: {error}") from None
    environment = os.environ | {"PDK_ROOT": str(kit().parents[2]), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1",
                                "TMPDIR": str(folder)}
    try:
        result = subprocess.run([program, "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout,
                                env=environment)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{program} did not run in {folder}: {error}") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{program} ended with {result.returncode} in {folder}:\n{output[-2000:]}")
    return result
