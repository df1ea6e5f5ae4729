import math
from pathlib import Path

import pytest

from gilvar import measure, spice, threshold
from gilvar.measure import MeasureError, read_wrdata
from test_measure import FIRST_RISE, PERIOD, VDD, comparator, write_wrdata

ROOT = Path(__file__).parent.parent


# STIMULUS

def test_stimulus_switches_at_each_clock_fall():
    corners, stop = threshold.stimulus([0.02, 0.001, -0.001])
    flat = [value for corner in corners for value in corner]
    assert flat == pytest.approx([0, 0.02, 2e-9, 0.02, 2.03e-9, 0.001, 4e-9, 0.001, 4.03e-9, -0.001])
    assert stop == pytest.approx(7.03e-9)


def test_deck_takes_every_token_once():
    text = threshold.deck("/a/header.spice", "/a/cells.spice", [0.02, 0.004])
    assert ".include /a/header.spice" in text and ".include /a/cells.spice" in text
    assert "PWL(0 +0.01000000 2e-09 +0.01000000 2.03e-09 +0.00200000)" in text
    assert "PWL(0 -0.01000000 2e-09 -0.01000000 2.03e-09 -0.00200000)" in text
    assert "tran 1p 5.03e-09 0 5p" in text
    with pytest.raises(MeasureError, match="no inputs"):
        threshold.deck("h", "n", [])


# DECISIONS

def test_decisions_follow_the_output_difference(tmp_path):
    data = read_wrdata(write_wrdata(tmp_path, comparator("+-")))
    assert threshold.signed_decisions(data, vdd=VDD, count=2) == ["+", "-"]


def test_equal_outputs_or_a_missing_column_fail(tmp_path):
    columns = comparator("+")
    columns["v(outn)"] = columns["v(outp)"]
    with pytest.raises(MeasureError, match="equal at the CLK fall"):
        threshold.signed_decisions(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD, count=1)
    del columns["v(outn)"]
    with pytest.raises(MeasureError, match="no column 'v\\(outn\\)'"):
        threshold.signed_decisions(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD, count=1)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(clk) v(outp) v(outn)\n0 0 0\n")
    with pytest.raises(MeasureError, match="3 fields for 4 names"):
        read_wrdata(path)


# SEARCH

def hysteresis(after_plus, after_minus):
    """A comparator that switches at after_plus mV after a + decision and at after_minus mV after a -."""
    history = {}

    def simulate(name, inputs):
        found = []
        previous = "-"
        for value in inputs:
            edge = (after_plus if previous == "+" else after_minus) * 1e-3
            previous = "+" if value > edge else "-"
            found.append(previous)
        history.setdefault(name, 0)
        history[name] += 1
        return found
    return simulate, history


@pytest.mark.parametrize("after_plus, after_minus", [(3.7, 4.1), (4.1, 3.7)])
def test_search_finds_each_threshold_and_their_midpoint(after_plus, after_minus):
    simulate, history = hysteresis(after_plus, after_minus)
    decide_at = lambda previous, value: threshold.decide(simulate, previous, value)
    plus, minus = threshold.search(decide_at, "+"), threshold.search(decide_at, "-")
    step = 2 * threshold.SPAN / 2 ** threshold.STEPS
    assert plus * 1e3 == pytest.approx(after_plus, abs=step * 1e3)
    assert minus * 1e3 == pytest.approx(after_minus, abs=step * 1e3)
    assert (plus + minus) / 2 * 1e3 == pytest.approx(3.9, abs=step * 1e3)
    assert history == {"search_+": 2 + threshold.STEPS, "search_-": 2 + threshold.STEPS}


@pytest.mark.parametrize("edge_mv, found", [(11.9, True), (12.1, False), (-11.9, True), (-12.1, False)])
def test_search_fails_just_past_each_end(edge_mv, found):
    simulate, _ = hysteresis(edge_mv, edge_mv)
    decide_at = lambda previous, value: threshold.decide(simulate, previous, value)
    if found:
        assert threshold.search(decide_at, "+") * 1e3 == pytest.approx(edge_mv, abs=0.05)
    else:
        with pytest.raises(MeasureError, match="threshold is not within"):
            threshold.search(decide_at, "+")


def test_a_wrong_opening_decision_fails():
    # switches at +25 mV, so the opening +20 mV is decided -
    simulate, _ = hysteresis(25, 25)
    with pytest.raises(MeasureError, match="opening decision at \\+20.0 mV came out -"):
        threshold.decide(simulate, "+", 0.0)


# POWER

def test_held_inputs_open_from_the_other_side():
    runs = threshold.held_inputs(3.9e-3)
    assert runs["below"] == pytest.approx([0.02] + [3.7e-3] * 10)
    assert runs["at"] == pytest.approx([0.02] + [3.9e-3] * 10)
    assert runs["above"] == pytest.approx([-0.02] + [4.1e-3] * 10)


def test_held_power_counts_the_ten_cycles_after_the_opening_one(tmp_path):
    # a hand calculation: 10 uA from 1.2 V is 12 uW, and the opening cycle's extra 90 uA is left out
    columns = comparator("+" * 11)
    second_rise = FIRST_RISE + PERIOD
    columns["i(vdd)"] = [(0, -100e-6), (second_rise - 2e-12, -100e-6), (second_rise - 1e-12, -10e-6)]
    columns["i(vclk)"] = [(0, 0)]
    data = read_wrdata(write_wrdata(tmp_path, columns))
    assert threshold.held_power(data, vdd=VDD) == pytest.approx(12.0, rel=1e-3)


def test_held_power_needs_eleven_windows(tmp_path):
    columns = comparator("+" * 9) | {"i(vdd)": [(0, -10e-6)], "i(vclk)": [(0, 0)]}
    with pytest.raises(MeasureError, match="10 complete clock windows in v\\(clk\\) for 11 cycles"):
        threshold.held_power(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD)


@pytest.mark.parametrize("powers", [{"below": 251.0, "at": 249.0, "above": 250.5},
                                    {"below": 250.5, "at": 249.0, "above": 251.0}])
def test_worst_is_the_highest_in_either_order(powers):
    name, value = threshold.worst(powers)
    assert value == 251.0 and powers[name] == 251.0
    with pytest.raises(MeasureError, match="no held run"):
        threshold.worst({})


# COMMAND LINE

def test_missing_header_fails(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    assert threshold.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(netlist), "--vdd", "1.2",
                           "--folder", str(tmp_path / "runs")]) == 1
    assert "threshold: FAIL no file" in capsys.readouterr().out


def test_a_netlist_without_the_comparator_fails(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcm=0.95\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no comparator here\n")
    assert threshold.main(["--header", str(header), "--netlist", str(netlist), "--vdd", "1.2",
                           "--folder", str(tmp_path / "runs")]) == 1
    assert "threshold: FAIL" in capsys.readouterr().out


# SECOND SIMULATION

def test_search_agrees_with_staircases_on_a_shifted_comparator(tmp_path):
    """The schematic comparator at typical with 2 mV in series with INP, so that its threshold lies near +2 mV.

    A rising staircase switches where the threshold after a - decision lies, and a falling one where the
    threshold after a + decision lies; both are stepped by 0.1 mV, so each must agree with the search within it.
    """
    schematic = (ROOT / "cells" / "comparator.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic.replace(".subckt comparator ", ".subckt comparator_core ").replace(
        ".ends comparator\n", ".ends comparator_core\n") + "\n".join([
            ".subckt comparator INP INN CLK IBIAS OUTP OUTN VDD VSS",
            "vshift INP inp_core DC 2m",
            "xcore inp_core INN CLK IBIAS OUTP OUTN VDD VSS comparator_core",
            ".ends comparator", ""]))
    header = tmp_path / "header.spice"
    models = spice.kit() / "models"
    header.write_text("\n".join([f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
                                 f".lib {models}/cornerHBT.lib hbt_typ", ".temp 27", ".param vdd=1.2",
                                 ".param vcm=0.95", ""]))
    simulator = threshold.Simulator(tmp_path / "runs", str(header), str(netlist), 1.2)
    figures = threshold.run(simulator)
    assert 1.0 < figures["threshold_mv"] < 3.5

    after = {"+": figures["threshold_after_plus_mv"] * 1e-3, "-": figures["threshold_after_minus_mv"] * 1e-3}
    for sign, start, step in (("-", after["-"] - 0.65e-3, 0.1e-3), ("+", after["+"] + 0.65e-3, -0.1e-3)):
        steps = [start + index * step for index in range(14)]
        found = simulator(f"staircase_{sign}", [measure.SIGNS[sign] * threshold.LARGE] + steps)[1:]
        assert measure.switching_point(steps, found) == pytest.approx(after[sign], abs=0.1e-3)
    assert all(math.isfinite(value) for value in figures.values())
