import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).parent.parent / "benches"
SHEET = 260.0


def hand_side(segments, w, l, sheet=SHEET):
    """One side at 27 C: body on w + 12 nm (PCell and model each add 6 nm), plus two 35e-6 ohm m heads."""
    return segments * (sheet * l / (w + 0.012) + 2 * 35e-6 / (w * 1e-6))


def run(tmp_path, bench, cell, vds=0.2):
    """The bench with a stand-in cell and the corner's parameters, in plain ngspice; its printed figures."""
    lines = (BENCHES / f"{bench}.sp").read_text().replace("{vds}", str(vds)).splitlines()
    deck = "\n".join([lines[0], f".param vdd=1.2 rsh_rppd={SHEET}", cell, *lines[1:]]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1", "HOME": str(tmp_path)})
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def stand_in(name, deviation_a_pct, deviation_b_pct, segments, w, l):
    side = hand_side(segments, w, l)
    return "\n".join([f".subckt {name} TA TB BA BB VSS VDD",
                      f"ra TA BA {side * (1 + deviation_a_pct / 100):.6f}",
                      f"rb TB BB {side * (1 + deviation_b_pct / 100):.6f}",
                      f".ends {name}"])


LOAD = ("resistor_pair_load", 2, 0.5, 8.1)


@pytest.mark.parametrize("deviation_a, deviation_b, picked", [
    (1.0, 0.5, 1.0), (0.5, 1.0, 1.0),          # unequal, both orders
    (-1.5, 1.0, -1.5), (1.0, -1.5, -1.5),      # the sign of the worse side is kept
    (2.1, 0.0, 2.1), (0.0, -2.1, -2.1),        # just past each limit
])
def test_error_is_the_worse_side(tmp_path, deviation_a, deviation_b, picked):
    name, segments, w, l = LOAD
    code, figures = run(tmp_path, name, stand_in(name, deviation_a, deviation_b, segments, w, l))
    assert code == 0
    assert figures["error_pct"] == pytest.approx(picked, abs=1e-3)
    expected_ratio = 100 * ((1 + deviation_a / 100) / (1 + deviation_b / 100) - 1)
    assert figures["ratio_pct"] == pytest.approx(expected_ratio, abs=1e-3)


@pytest.mark.parametrize("bench, segments, w, l", [LOAD, ("resistor_pair_wide", 4, 1.0, 4.0)])
def test_hand_value_matches_a_calculation(tmp_path, bench, segments, w, l):
    code, figures = run(tmp_path, bench, stand_in(bench, 0, 0, segments, w, l))
    assert code == 0
    assert figures["hand_ohm"] == pytest.approx(hand_side(segments, w, l), rel=1e-6)
    assert 8400 < figures["hand_ohm"] < 8600 if bench == "resistor_pair_load" else 4300 < figures["hand_ohm"] < 4500


def test_open_side_gives_no_passing_figure(tmp_path):
    name, segments, w, l = LOAD
    cell = stand_in(name, 0, 0, segments, w, l).replace("ra TA BA", "ra TA open_end")
    code, figures = run(tmp_path, name, cell)
    assert code != 0 or abs(figures.get("error_pct", 100)) > 2


def test_garbled_cell_fails(tmp_path):
    name, segments, w, l = LOAD
    code, figures = run(tmp_path, name, stand_in(name, 0, 0, segments, w, l).replace("ra TA BA", "ra TA"))
    assert code != 0 or abs(figures.get("error_pct", 100)) > 2


def mirror_stand_in(name, ratio):
    """Square-law units with a 0.2 V threshold: the reference sinks 10 uA at a gate of 0.3 V."""
    return "\n".join([f".subckt {name} IREF GATE IOUT VSS",
                      "gref IREF VSS value = {1e-3 * max(v(GATE) - 0.2, 0) * max(v(GATE) - 0.2, 0)}",
                      f"gout IOUT VSS value = {{{ratio} * 1e-3 * max(v(GATE) - 0.2, 0) * max(v(GATE) - 0.2, 0)}}",
                      f".ends {name}"])


@pytest.mark.parametrize("bench, design, ratio", [
    ("mos_mirror_tail", 4, 4.116), ("mos_mirror_tail", 4, 3.884), ("mos_mirror_unit", 1, 1.031), ("mos_mirror_unit", 1, 0.969),
])
def test_mirror_ratio_error(tmp_path, bench, design, ratio):
    code, figures = run(tmp_path, bench, mirror_stand_in(bench, ratio))
    assert code == 0
    assert figures["ratio_error_pct"] == pytest.approx(100 * (ratio / design - 1), abs=0.01)
    assert figures["iout_ua"] == pytest.approx(10 * ratio, rel=1e-3)
    assert figures["vgs"] == pytest.approx(0.3, abs=1e-3)
