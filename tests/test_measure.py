import bisect
import math
import subprocess
import sys
from pathlib import Path

import pytest

from gilvar.measure import MeasureError, crossings, format_report, main, measure, read_wrdata, wrong_cycles

ROOT = Path(__file__).parent.parent
VDD = 1.2
PERIOD = 2e-9
FIRST_RISE = 0.5e-9
EDGE = 20e-12
STEP = 1e-12
NAMES = {"clock": "v(clk)", "outputs": ("v(outp)", "v(outn)"), "latch": ("v(xl.sa)", "v(xl.sb)")}
COMMAND = ["--period", "2e-9", "--clock", "v(clk)", "--outputs", "v(outp)", "v(outn)",
           "--latch", "v(xl.sa)", "v(xl.sb)"]


# SYNTHETIC WAVEFORMS

def write_wrdata(folder, columns):
    """Each column's PWL corners sampled every STEP up to the last corner, as wrdata writes them."""
    end = max(corners[-1][0] for corners in columns.values())
    times = [index * STEP for index in range(round(end / STEP) + 1)]
    table = [times]
    for corners in columns.values():
        corners = [*corners, (math.inf, corners[-1][1])]
        corner_times = [time for time, _ in corners]
        values = []
        for time in times:
            position = min(max(bisect.bisect_right(corner_times, time), 1), len(corners) - 1)
            (t1, v1), (t2, v2) = corners[position - 1], corners[position]
            values.append(v1 + (v2 - v1) * min(max((time - t1) / (t2 - t1), 0), 1))
        table.append(values)
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in zip(*table)]
    path = folder / "out.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def comparator(signs, plus=100e-12, minus=100e-12, vdd=VDD):
    """Corners of a comparator resolving each sign after its delay and resetting when CLK falls.

    The clock runs one cycle more than the signs, as it does in a deck. The latch node b falls
    through vdd/2 50 ps after each rise.
    """
    clock, outp, outn, latch_b = [(0, 0)], [(0, 0)], [(0, 0)], [(0, vdd)]
    for index in range(len(signs) + 1):
        rise = FIRST_RISE + index * PERIOD
        fall = rise + PERIOD / 2
        clock += [(rise - EDGE / 2, 0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0)]
        if index < len(signs):
            high = outp if signs[index] == "+" else outn
            cross = rise + (plus if signs[index] == "+" else minus)
            high += [(cross - EDGE / 2, 0), (cross + EDGE / 2, vdd), (fall + 50e-12, vdd), (fall + 70e-12, 0)]
            latch_b += [(rise, vdd), (rise + 100e-12, 0), (fall + 50e-12, 0), (fall + 70e-12, vdd)]
    return {"v(clk)": clock, "v(outp)": outp, "v(outn)": outn, "v(xl.sa)": [(0, vdd)],
            "v(xl.sb)": latch_b}


# DELAY AND FINAL STATE

def test_glitch_gives_the_later_crossing(tmp_path):
    columns = comparator("+")
    columns["v(outn)"] = [(0, 0), (FIRST_RISE + 110e-12, 0), (FIRST_RISE + 130e-12, VDD),
                          (FIRST_RISE + 150e-12, VDD), (FIRST_RISE + 170e-12, 0)]
    data = read_wrdata(write_wrdata(tmp_path, columns))
    found = crossings(data["time"], data["v(outn)"], VDD / 2)
    assert [direction for _, direction in found] == [1, -1]
    assert [time for time, _ in found] == pytest.approx([FIRST_RISE + 120e-12, FIRST_RISE + 160e-12])
    report = measure(data, vdd=VDD, period=PERIOD, signs="+", **NAMES)
    assert report.delay == pytest.approx(160e-12)


def test_wrong_final_state_fails(tmp_path):
    path = write_wrdata(tmp_path, comparator("++"))
    with pytest.raises(MeasureError, match=r"cycle 2 sign -.*v\(outn\) should be high"):
        measure(read_wrdata(path), vdd=VDD, period=PERIOD, signs="+-", **NAMES)
    # A sign string that starts with '-' is taken as the value of --signs
    result = subprocess.run([sys.executable, "-m", "gilvar.measure", str(path), "--vdd", "1.2", "--signs", "-+",
                             *COMMAND], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout.startswith("measure: FAIL cycle 1 sign -")


def test_cycle_without_crossing_fails(tmp_path):
    columns = comparator("++")
    columns["v(outp)"] = [(0, VDD)]
    columns["v(outn)"] = [(0, 0)]
    with pytest.raises(MeasureError, match="cycle 1: neither"):
        measure(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD, period=PERIOD, signs="++", **NAMES)


@pytest.mark.parametrize("plus, minus, sign, cycle", [(150e-12, 100e-12, "+", 1), (100e-12, 150e-12, "-", 2)])
def test_worse_sign_is_reported(tmp_path, plus, minus, sign, cycle):
    data = read_wrdata(write_wrdata(tmp_path, comparator("+-+-", plus, minus)))
    report = measure(data, vdd=VDD, period=PERIOD, signs="+-+-", **NAMES)
    assert (report.delay_sign, report.delay_cycle) == (sign, cycle)
    assert report.delay == pytest.approx(150e-12)
    assert (report.delay_plus, report.delay_minus) == pytest.approx((plus, minus))
    assert (report.latch, report.buffer) == pytest.approx((50e-12, 100e-12))
    lines = format_report(report)
    assert f"delay_sign = {sign}1" in lines
    assert "delay_ps = 150" in lines


@pytest.mark.parametrize("signs, first, later", [("+--", 150, 100), ("-++", 100, 150)])
def test_first_decision_is_printed_apart_from_the_worst_of_the_rest(tmp_path, signs, first, later):
    data = read_wrdata(write_wrdata(tmp_path, comparator(signs, 150e-12, 100e-12)))
    lines = format_report(measure(data, vdd=VDD, period=PERIOD, signs=signs, **NAMES))
    assert f"first_delay_ps = {first}" in lines and f"later_delay_ps = {later}" in lines
    assert "delay_ps = 150" in lines


def test_one_decision_has_no_later_delay(tmp_path):
    data = read_wrdata(write_wrdata(tmp_path, comparator("+")))
    lines = format_report(measure(data, vdd=VDD, period=PERIOD, signs="+", **NAMES))
    assert "first_delay_ps = 100" in lines and not any(line.startswith("later_delay_ps") for line in lines)


# LATCH

def test_exponential_gives_its_time_constant(tmp_path):
    columns = comparator("+")
    fall = FIRST_RISE + PERIOD / 2
    growth = [(FIRST_RISE + step * 1e-12, max(VDD - 1e-3 * math.exp(step / 50), 0)) for step in range(400)]
    columns["v(xl.sb)"] = [(0, VDD), (FIRST_RISE - 1e-12, VDD), *growth, (fall + 50e-12, 0), (fall + 70e-12, VDD)]
    report = measure(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD, period=PERIOD, signs="+", **NAMES)
    assert report.tau == pytest.approx(50e-12, rel=0.02)
    assert report.latch == pytest.approx(50e-12 * math.log(600), rel=0.01)


def test_latch_time_is_the_first_node_crossing_even_when_the_other_droops(tmp_path):
    columns = comparator("+")
    fall = FIRST_RISE + PERIOD / 2
    columns["v(xl.sa)"] = [(0, VDD), (FIRST_RISE, VDD), (FIRST_RISE + 100e-12, 0.8), (fall + 50e-12, 0.8),
                           (fall + 70e-12, VDD)]
    columns["v(xl.sb)"] = [(0, VDD), (FIRST_RISE, VDD), (FIRST_RISE + 100e-12, 0.4), (FIRST_RISE + 300e-12, 0),
                           (fall + 50e-12, 0), (fall + 70e-12, VDD)]
    report = measure(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD, period=PERIOD, signs="+", **NAMES)
    assert report.latch == pytest.approx(75e-12)


def test_latch_that_never_crosses_fails(tmp_path):
    columns = comparator("+")
    columns["v(xl.sb)"] = [(0, VDD), (FIRST_RISE, VDD), (FIRST_RISE + 100e-12, 0.7), (FIRST_RISE + 900e-12, VDD)]
    with pytest.raises(MeasureError, match="neither v\\(xl.sa\\) nor v\\(xl.sb\\) crosses"):
        measure(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD, period=PERIOD, signs="+", **NAMES)


# POWER

def test_clock_source_power(tmp_path, capsys):
    vdd, charge = 1.32, 26.4e-15
    current = charge / 19e-12  # trapezoids of 1 ps ramps and an 18 ps top
    columns = comparator("+-+-", vdd=vdd)
    pulses = [(0, 0)]
    for index in range(5):
        for middle, direction in ((FIRST_RISE + index * PERIOD, -1), (FIRST_RISE + (index + 0.5) * PERIOD, 1)):
            pulses += [(middle - 10e-12, 0), (middle - 9e-12, direction * current),
                       (middle + 9e-12, direction * current), (middle + 10e-12, 0)]
    columns |= {"i(vdd)": [(0, 0)], "i(vclk)": pulses}
    path = write_wrdata(tmp_path, columns)
    report = measure(read_wrdata(path), vdd=vdd, period=PERIOD, signs="+-+-", supply="i(vdd)",
                     clock_source="i(vclk)", **NAMES)
    assert report.power_uw == pytest.approx(17.42, rel=0.02)
    code = main([str(path), "--vdd", "1.32", "--signs", "+-+-", "--supply", "i(vdd)", "--clock-source", "i(vclk)",
                 *COMMAND])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(printed["power_uw"]) == pytest.approx(17.42, rel=0.02)


def test_supply_power(tmp_path):
    columns = comparator("+-") | {"i(vdd)": [(0, -10e-6)], "i(vclk)": [(0, 0)]}
    report = measure(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD, period=PERIOD, signs="+-",
                     supply="i(vdd)", clock_source="i(vclk)", **NAMES)
    assert report.power_uw == pytest.approx(12.0, rel=1e-6)


# LIMITS AND GARBLED INPUT

def test_fewer_windows_than_signs_fails(tmp_path):
    columns = comparator("++")
    second = FIRST_RISE + PERIOD
    columns["v(clk)"] = columns["v(clk)"][:5] + [(second - EDGE / 2, 0), (second + EDGE / 2, VDD), (3e-9, VDD)]
    with pytest.raises(MeasureError, match="1 complete clock windows .* for 2 cycles"):
        measure(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD, period=PERIOD, signs="++", **NAMES)


def test_unknown_sign_fails(tmp_path):
    data = read_wrdata(write_wrdata(tmp_path, comparator("++")))
    with pytest.raises(MeasureError, match="'0'"):
        measure(data, vdd=VDD, period=PERIOD, signs="+0", **NAMES)


@pytest.mark.parametrize("text, problem", [
    (None, "cannot read"),
    ("", "empty"),
    ("v(clk) v(outp)\n0 0\n", "no time"),
    ("time v(clk)\n0 0\n1e-12 1.2V\n", "not a number"),
    ("time v(clk) v(outp)\n0 0 0\n1e-12 0\n", "2 fields for 3 names"),
    ("time v(clk)\n0 0\n1e-12 0\n1e-12 0\n", "does not increase"),
])
def test_garbled_input_fails(tmp_path, text, problem):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=problem):
        read_wrdata(path)


def test_missing_column_fails(tmp_path):
    data = read_wrdata(write_wrdata(tmp_path, comparator("+")))
    with pytest.raises(MeasureError, match=r"no column 'v\(xl.tail\)'"):
        measure(data, vdd=VDD, period=PERIOD, signs="+", sample=["v(xl.tail)"], **NAMES)


# LEVELS

def test_levels_before_the_rise(tmp_path):
    first, second = FIRST_RISE, FIRST_RISE + PERIOD
    columns = comparator("+-")
    columns["v(xl.tail)"] = [(0, 0.7), (first, 0.7), (first + 10e-12, VDD), (second - 100e-12, VDD),
                             (second - 90e-12, 0.9), (second, 0.9), (second + 10e-12, VDD)]
    report = measure(read_wrdata(write_wrdata(tmp_path, columns)), vdd=VDD, period=PERIOD, signs="+-",
                     sample=["v(xl.tail)"], **NAMES)
    assert report.levels["v(xl.tail)"] == pytest.approx((0.7, 0.9))
    lines = format_report(report)
    assert "level_min_xl_tail_v = 0.7" in lines
    assert "level_max_xl_tail_v = 0.9" in lines


# DECISIONS AND RAMPS

def test_decisions_read_each_window_and_undecided_is_none(tmp_path):
    from gilvar.measure import decisions
    columns = comparator("+-+")
    fall = FIRST_RISE + 2 * PERIOD + PERIOD / 2
    columns["v(outn)"] = columns["v(outn)"] + [(fall - 300e-12, 0), (fall - 280e-12, VDD), (fall + 60e-12, VDD),
                                               (fall + 80e-12, 0)]
    data = read_wrdata(write_wrdata(tmp_path, columns))
    assert decisions(data, vdd=VDD, count=3, clock="v(clk)", outputs=("v(outp)", "v(outn)")) == ["+", "-", None]
    with pytest.raises(MeasureError, match="complete clock windows"):
        decisions(data, vdd=VDD, count=5, clock="v(clk)", outputs=("v(outp)", "v(outn)"))


@pytest.mark.parametrize("inputs, found, point", [
    ([-2, -1, 0, 1, 2], ["-", "-", "-", "+", "+"], 0.5),
    ([-2, -1, 0, 1, 2], ["-", "+", "-", "+", "+"], 0.5),      # a late wrong step counts
    ([-2, -1, 0, 1, 2], ["-", "+", None, "+", "+"], 0.5),     # so does an undecided one
    ([2, 1, 0, -1, -2], ["+", "+", "-", "-", "-"], 0.5),
    ([2, 1, 0, -1, -2], ["+", "+", "+", "+", "-"], -1.5),
])
def test_switching_point_in_both_directions(inputs, found, point):
    from gilvar.measure import switching_point
    assert switching_point(inputs, found) == point


@pytest.mark.parametrize("inputs, found", [
    ([-2, -1, 0], ["-", "-", "-"]),       # never switches
    ([-2, -1, 0], ["+", "+", "+"]),       # right from the start
    ([-2, -1, 0], ["-", "+"]),            # counts differ
    ([2, 1, 0], ["+", "-", None]),        # ends undecided
])
def test_switching_point_refuses_a_ramp_that_does_not_switch(inputs, found):
    from gilvar.measure import switching_point
    with pytest.raises(MeasureError):
        switching_point(inputs, found)


def test_clock_into_20ff_simulated_by_ngspice_gives_17_4_uw(tmp_path):
    import os
    deck = (ROOT / "tests" / "cases" / "clock_into_20ff.sp").read_text()
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:]
    report = measure(read_wrdata(tmp_path / "waves.txt"), vdd=1.32, period=2e-9, signs="+" * 20, clock="v(clk)",
                     outputs=("v(outp)", "v(outn)"), latch=("v(sa)", "v(sb)"), supply="i(vdd)", clock_source="i(vclk)")
    assert report.power_uw == pytest.approx(20e-15 * 1.32 * 1.32 * 500e6 * 1e6, rel=0.02)


# DECISIONS AGAINST THEIR INPUTS

@pytest.mark.parametrize("inputs, found, wrong", [
    ([0.01, -0.01, 0.002], ["+", "-", "+"], []),
    ([0.01, -0.01, 0.002], ["-", "-", "+"], [1]),
    ([-0.01, 0.01], ["+", "-"], [1, 2]),
    ([0.01, -0.01], ["+", None], [2]),
])
def test_wrong_cycles_are_numbered_from_one(inputs, found, wrong):
    assert wrong_cycles(inputs, found) == wrong


@pytest.mark.parametrize("inputs, found, says", [([0.01], [], "must pair up"), ([], [], "must pair up"),
                                                 ([0.01, 0.02], ["+"], "must pair up"),
                                                 ([0.01, 0.0], ["+", "+"], "cycle 2 has no sign")])
def test_wrong_cycles_refuse_unpaired_or_unsigned_inputs(inputs, found, says):
    with pytest.raises(MeasureError, match=says):
        wrong_cycles(inputs, found)


# UNTIMED CYCLES AND STEPS

def test_every_wrong_or_unresolved_cycle_is_named(tmp_path):
    columns = comparator("+++")
    fall = FIRST_RISE + 2 * PERIOD + PERIOD / 2
    columns["v(outn)"] = [(0, 0), (fall - 300e-12, 0), (fall - 280e-12, VDD), (fall + 60e-12, VDD), (fall + 80e-12, 0)]
    data = read_wrdata(write_wrdata(tmp_path, columns))
    # cycle 2 is decided + against its -, cycle 3 ends with both outputs high
    with pytest.raises(MeasureError, match=r"^cycle 2 sign -: .*v\(outn\) should be high; cycle 3 sign \+: "):
        measure(data, vdd=VDD, period=PERIOD, signs="+-+", **NAMES)
    # an untimed cycle must still be decided right
    with pytest.raises(MeasureError, match=r"cycle 3 sign \+"):
        measure(data, vdd=VDD, period=PERIOD, signs="+++", untimed=[3], **NAMES)


def test_untimed_cycles_are_decided_but_not_timed(tmp_path):
    # + decisions take 300 ps and - decisions 100 ps; cycles 1 and 3 are untimed
    data = read_wrdata(write_wrdata(tmp_path, comparator("+-+-", 300e-12, 100e-12)))
    report = measure(data, vdd=VDD, period=PERIOD, signs="+-+-", untimed=[1, 3], **NAMES)
    assert [cycle.index for cycle in report.cycles] == [2, 4]
    assert report.delay == pytest.approx(100e-12) and report.delay_plus is None
    lines = format_report(report)
    assert not any(line.startswith("first_delay_ps") for line in lines)
    assert "later_delay_ps = 100" in lines and "step_delay_ps = 100" in lines


@pytest.mark.parametrize("plus, minus, step", [(150e-12, 100e-12, 150), (100e-12, 150e-12, 100)])
def test_step_delay_is_the_worst_right_after_an_untimed_cycle(tmp_path, plus, minus, step):
    # cycle 3 (-) is untimed, so only cycle 4 (+) follows it; cycle 2 (-) is timed but follows a timed cycle
    data = read_wrdata(write_wrdata(tmp_path, comparator("+--+", plus, minus)))
    report = measure(data, vdd=VDD, period=PERIOD, signs="+--+", untimed=[3], **NAMES)
    assert f"step_delay_ps = {step:g}" in format_report(report)
    assert report.delay == pytest.approx(150e-12)


def test_no_untimed_cycle_gives_no_step_delay(tmp_path):
    data = read_wrdata(write_wrdata(tmp_path, comparator("+-")))
    assert not any(line.startswith("step_delay_ps") for line in format_report(
        measure(data, vdd=VDD, period=PERIOD, signs="+-", **NAMES)))


@pytest.mark.parametrize("untimed, says", [([0], "not among cycles 1 to 2"), ([3], "not among cycles 1 to 2"),
                                           ([1, 2], "none is timed")])
def test_untimed_cycles_outside_the_signs_fail(tmp_path, untimed, says):
    data = read_wrdata(write_wrdata(tmp_path, comparator("+-")))
    with pytest.raises(MeasureError, match=says):
        measure(data, vdd=VDD, period=PERIOD, signs="+-", untimed=untimed, **NAMES)


def test_untimed_cycles_on_the_command_line(tmp_path, capsys):
    path = write_wrdata(tmp_path, comparator("+-+-", 300e-12, 100e-12))
    assert main([str(path), "--vdd", "1.2", "--signs", "+-+-", "--untimed", "1", "3", *COMMAND]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_ps"]) == pytest.approx(100) and float(printed["step_delay_ps"]) == pytest.approx(100)
    assert main([str(path), "--vdd", "1.2", "--signs", "+-+-", "--untimed", "5", *COMMAND]) == 1
    assert "measure: FAIL untimed cycles 5" in capsys.readouterr().out
