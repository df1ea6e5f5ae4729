"""Memory of the extracted latch and buffer: ramps both ways, alternating signs and a decision after a long reset.

Run after `signoff run signoff/latch_buffer.toml`: each case takes that run's deck and netlist at a corner and
replaces its stimulus.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gilvar import measure  # noqa: E402

RUN = ROOT / "build" / "signoff" / "latch_buffer" / "spec" / "latch_buffer_delay"
PERIOD = 2e-9
RISE = 1e-9           # first CLK rise
EDGE = 30e-12
LONG_RESET = 20e-9
CORNERS = {"slow_hot": 1.08, "slow_cold": 1.08}


def ramp(start, end, step):
    count = round(abs(end - start) / step) + 1
    return [start + (end - start) * index / (count - 1) for index in range(count)]


CASES = {
    "ramp_up": ramp(-0.015, 0.015, 0.001),
    "ramp_down": ramp(0.015, -0.015, 0.001),
    "alternating": [0.011 if index % 2 == 0 else -0.011 for index in range(32)],
    "reset_plus": [-0.011] * 4 + [0.002],       # the last decision after 20 ns of reset
    "reset_minus": [0.011] * 4 + [-0.002],
}


def clock_rises(count, long_reset):
    """CLK rise of each decision; a long reset stands before the last one."""
    rises = [RISE + index * PERIOD for index in range(count)]
    if long_reset:
        rises[-1] += LONG_RESET
    return rises


def stimulus(inputs, vdd, long_reset):
    """PWL of CLK and of each input source about the common mode, the input switched at each CLK fall."""
    rises = clock_rises(len(inputs), long_reset)
    clock = [(0.0, 0.0)]
    for rise in rises:
        clock += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2 - EDGE, vdd), (rise + PERIOD / 2, 0.0)]
    sides = {}
    for sign in (1, -1):
        points = [(0.0, sign * inputs[0] / 2)]
        for index in range(1, len(inputs)):
            switch = rises[index - 1] + PERIOD / 2
            points += [(switch, sign * inputs[index - 1] / 2), (switch + EDGE, sign * inputs[index] / 2)]
        sides[sign] = points
    text = lambda points: " ".join(f"{time:.6g} {value:+.7f}" for time, value in points)
    return text(clock), text(sides[1]), text(sides[-1]), rises[-1] + PERIOD


def deck(corner, inputs, long_reset):
    source = (RUN / corner / "run.sp").read_text()
    vdd = CORNERS[corner]
    clock, plus, minus, stop = stimulus(inputs, vdd, long_reset)
    replaced = source
    for pattern, line in ((r"^vclk .*$", f"vclk clk 0 PWL({clock})"), (r"^vdiffp .*$", f"vdiffp inp_src cm PWL({plus})"),
                          (r"^vdiffn .*$", f"vdiffn inn_src cm PWL({minus})"), (r"^tran .*$", f"tran 1p {stop:.6g} 0 5p")):
        replaced, count = re.subn(pattern, line, replaced, flags=re.M)
        if count != 1:
            raise measure.MeasureError(f"{corner}: the deck has {count} lines of the form {pattern}")
    return replaced


def run(out, corner, name):
    inputs = CASES[name]
    folder = out / f"{name}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        (folder / "run.sp").write_text(deck(corner, inputs, name.startswith("reset")))
        shutil.copy(RUN / corner / "cells.spice", folder / "cells.spice")
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        (folder / ".spiceinit").write_text(init.read_text() + "set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=3600,
                                env=os.environ | {"OMP_NUM_THREADS": "1", "PDK": "ihp-sg13g2", "TMPDIR": str(folder)})
        (folder / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise measure.MeasureError(f"ngspice exited with {result.returncode} in {folder}")
        data = measure.read_wrdata(folder / "waves.txt")
        return measure.decisions(data, vdd=CORNERS[corner], count=len(inputs), clock="v(clk)",
                                 outputs=("v(outp)", "v(outn)")), None
    except (OSError, measure.MeasureError) as problem:
        return None, str(problem)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "latch_memory"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    out = Path(args.out)
    print(datetime.now(timezone.utc).strftime("run %Y-%m-%d %H:%M UTC"), "on", RUN)
    jobs = [(corner, name) for corner in CORNERS for name in CASES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(out, *job), jobs))
    failed, points = 0, {}
    print("| Corner | Case | Result |")
    print("| --- | --- | --- |")
    for (corner, name), (found, problem) in zip(jobs, results):
        inputs = CASES[name]
        if problem:
            text, failed = f"FAIL {problem}", failed + 1
        elif name.startswith("ramp"):
            try:
                points[corner, name] = measure.switching_point(inputs, found)
                text = f"switches at {points[corner, name] * 1000:+.1f} mV"
            except measure.MeasureError as error:
                text, failed = f"MISS {error}", failed + 1
        else:
            wrong = measure.wrong_cycles(inputs, found)
            text = f"all {len(inputs)} right" if not wrong else f"MISS, wrong or undecided in cycles {wrong}"
            failed += bool(wrong)
        print(f"| {corner} | {name} | {text} |")
    for corner in CORNERS:
        if (corner, "ramp_up") in points and (corner, "ramp_down") in points:
            up, down = points[corner, "ramp_up"], points[corner, "ramp_down"]
            print(f"| {corner} | hysteresis | {(up - down) * 1000:+.1f} mV, offset {(up + down) / 2 * 1000:+.1f} mV |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
