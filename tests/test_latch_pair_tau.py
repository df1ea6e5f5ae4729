import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
HEADER = f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def run(deck, folder):
    """ngspice on a deck whose title line is replaced by the kit header and the cell; its printed figures."""
    title, body = deck.split("\n", 1)
    text = f"{title}\n{HEADER}{(ROOT / 'cells' / 'latch_pair_nmos.spice').read_text()}{body}"
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}


def test_time_constant_matches_c_over_gm_at_typical(tmp_path):
    (tmp_path / "tran").mkdir()
    (tmp_path / "ac").mkdir()
    tau = run((ROOT / "benches" / "latch_pair_nmos.sp").read_text(), tmp_path / "tran")["tau_ps"]
    small = run((ROOT / "tests" / "cases" / "latch_pair_small_signal.sp").read_text(), tmp_path / "ac")
    hand = small["c_node"] / small["gm_side"] * 1e12
    assert 5 < hand < 100
    assert tau == pytest.approx(hand, rel=0.2)
