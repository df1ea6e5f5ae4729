import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("preamp_study", ROOT / "scripts" / "preamp_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

NETLIST = """* test
.subckt preamp INP INN OUTP OUTN IBIAS VDD VSS
X1 OUTP INN e VSS npn13g2 nx=1
X2 OUTN INP e VSS npn13g2 nx=1
Rw0 e e__emitter0xn6 88.9
Rw1 e__emitter0xn6 e__emitter0xt7 12.0
Rw2 OUTP OUTP__label4xt0 47.8
Rw3 VDD VDD__label6xt1 1.0
.ends preamp
"""


def test_resistors_are_counted_on_each_npn_net(tmp_path):
    path = tmp_path / "preamp.spice"
    path.write_text(NETLIST)
    found = study.resistors(path)
    assert found["e"] == (2, ["e"], 1)
    assert found["outp"] == (1, ["OUTP"], 1)
    assert found["outn"] == (0, ["OUTN"], 0)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        study.resistors(tmp_path / "none.spice")


def test_staircase_changes_once_a_cycle_at_each_fall():
    points = study.steps(["-0.0240", "-0.0200", "-0.0160"], "+", "on_coarse")
    assert points == ("PWL(0 {+0.5 * on_coarse * (-0.0240)} 2n {+0.5 * on_coarse * (-0.0240)} "
                      "2.03n {+0.5 * on_coarse * (-0.0200)} 4n {+0.5 * on_coarse * (-0.0200)} "
                      "4.03n {+0.5 * on_coarse * (-0.0160)})")
    assert study.COARSE[0] == -0.024 and study.COARSE[-1] == 0.024 and len(study.COARSE) == 13


FEEDS = """* test
.subckt preamp INP INN OUTP OUTN IBIAS VDD VSS
X0 VDD__label6xt6 VDD__label6xt16 VDD__label6xt6 VDD__label6xt0 sg13_lv_pmos w=2u l=0.5u
X3 VDD__label6xt4 fref__a_1t0 fref__a_1t1 VDD__label6xt0 sg13_lv_pmos w=2u l=0.5u
X10 OUTN__label4xt0 fref__a_1t0 VDD__label6xt1 VDD__label6xt0 sg13_lv_pmos w=2u l=0.5u
X21 VDD__label6xt2 fref__a_1t0 OUTP VDD__label6xt0 sg13_lv_pmos w=2u l=0.5u
X8 OUTP__label5xt3 IBIAS VSS VSS sg13_lv_nmos w=5u l=1u
.ends preamp
"""


def test_feed_fingers_are_the_pmos_on_either_output(tmp_path):
    path = tmp_path / "preamp.spice"
    path.write_text(FEEDS)
    assert study.feed_fingers(path) == [("x10", "OUTN"), ("x21", "OUTP")]


def test_feed_fingers_on_one_output_only_fail(tmp_path):
    path = tmp_path / "preamp.spice"
    path.write_text(FEEDS.replace("OUTN__label4xt0", "net_3"))
    with pytest.raises(RuntimeError, match="on OUTP, needs both"):
        study.feed_fingers(path)
    path.write_text("* nothing\n")
    with pytest.raises(RuntimeError, match="neither output"):
        study.feed_fingers(path)


@pytest.mark.parametrize("margins", [(-0.002, 0.010), (0.010, -0.002)])
def test_least_margin_is_found_in_either_order(margins):
    results = [{"finger": f"x{index}", "margin": margin} for index, margin in enumerate(margins)]
    assert study.least_margin(results)["margin"] == -0.002
    with pytest.raises(RuntimeError, match="no feed fingers"):
        study.least_margin([])
