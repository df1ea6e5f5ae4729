import math
from pathlib import Path

import pytest

from gilvar import sizing
from gilvar.sizing import (Corner, Prediction, SimulationError, decibels, gain_for_resolution, operating_point,
                           predict, prediction_table, preamp_gain, read_corners, regeneration_time, resolution,
                           size_preamp, sizing_table, thermal_voltage)

# THESIS NUMBERS

def test_forty_millivolts_at_one_point_eight_volts_needs_33_db():
    gain = gain_for_resolution(1.8, 0.040)
    assert gain == pytest.approx(45)
    assert decibels(gain) == pytest.approx(33.0, abs=0.1)
    assert resolution(1.8, gain) == pytest.approx(0.040)


# RELATIONS BY HAND

def test_thermal_voltage_at_27_c():
    assert thermal_voltage(27) == pytest.approx(25.85e-3, rel=1e-3)
    assert thermal_voltage(-20) == pytest.approx(21.81e-3, rel=1e-3)


def test_preamp_gain_of_20_ua_into_8_5_kohm():
    gain = preamp_gain(20e-6, 8.5e3, 27)
    assert gain == pytest.approx(6.58, rel=2e-3)
    assert decibels(gain) == pytest.approx(16.4, abs=0.05)


def test_regeneration_time_from_10_mv_to_1_2_v():
    assert regeneration_time(25e-12, 1.2, 10e-3) == pytest.approx(119.7e-12, rel=1e-3)


def test_resolution_of_a_gain_of_14_over_1_2_v():
    assert resolution(1.2, 14) == pytest.approx(85.7e-3, rel=1e-3)


def test_dv0_at_or_above_swing_is_refused():
    assert regeneration_time(25e-12, 1.2, 1.19) > 0
    for dv0 in (1.2, 1.21):
        with pytest.raises(ValueError, match="dv0"):
            regeneration_time(25e-12, 1.2, dv0)


# REFUSED ARGUMENTS

POINTS = [
    (resolution, {"swing": 1.2, "gain": 14}),
    (gain_for_resolution, {"swing": 1.8, "resolution": 0.04}),
    (decibels, {"gain": 45}),
    (regeneration_time, {"tau": 25e-12, "swing": 1.2, "dv0": 0.01}),
    (preamp_gain, {"ic": 20e-6, "r": 8.5e3, "temp_c": 27}),
    (size_preamp, {"gain": 14, "drop": 0.17, "time_constant": 210e-12, "capacitance": 24e-15, "segment": 4.25e3,
                   "budget": 50e-6, "bias": 10e-6, "temp_c": 27}),
]
CASES = [(function, arguments, name) for function, arguments in POINTS for name in arguments if name != "temp_c"]


@pytest.mark.parametrize("function, arguments, name", CASES,
                         ids=[f"{function.__name__}-{name}" for function, _, name in CASES])
@pytest.mark.parametrize("value", [0, -1.0, None, "1.2", math.nan, True])
def test_bad_argument_is_refused_by_name(function, arguments, name, value):
    function(**arguments)
    with pytest.raises(ValueError, match=rf"^{name} = .* is refused"):
        function(**(arguments | {name: value}))


@pytest.mark.parametrize("function", [thermal_voltage, lambda temp_c: preamp_gain(20e-6, 8.5e3, temp_c),
                                      lambda temp_c: size_preamp(temp_c=temp_c)])
@pytest.mark.parametrize("value", [-273.15, -300, None, "27", math.inf])
def test_temperature_at_or_below_absolute_zero_is_refused(function, value):
    # Zero and negative degrees C are corners, not faults.
    function(0)
    function(-20)
    with pytest.raises(ValueError, match=r"^temp_c = .* is refused"):
        function(value)


# SIZING

def test_size_preamp_for_the_latch_target_falls_back_to_the_budget():
    result = size_preamp()
    assert result.units == 2
    assert result.segments == 2
    assert result.resistance == pytest.approx(8.5e3)
    # 14 x 25.87 mV / 8.5 kohm = 42.6 uA; 0.17 V / 8.5 kohm = 20 uA
    assert result.needed_current == pytest.approx(42.6e-6, rel=2e-3)
    assert result.needed_feed == pytest.approx(22.6e-6, rel=3e-3)
    assert result.needed_supply == pytest.approx(95.2e-6, rel=2e-3)
    assert not result.fits
    assert result.collector_current == pytest.approx(20e-6)
    assert result.feed_current == pytest.approx(0, abs=1e-12)
    assert result.tail_ratio == pytest.approx(4)
    assert result.supply_current == pytest.approx(50e-6)
    assert result.gain == pytest.approx(6.58, rel=2e-3)


def test_size_preamp_gain_just_inside_and_just_outside_the_budget():
    reachable = preamp_gain(20e-6, 8.5e3, 27)
    inside = size_preamp(gain=0.99 * reachable)
    assert inside.fits
    assert inside.gain == pytest.approx(0.99 * reachable)
    assert inside.tail_ratio == pytest.approx(0.99 * 4)
    outside = size_preamp(gain=1.01 * reachable)
    assert not outside.fits
    assert outside.gain == pytest.approx(reachable)
    assert outside.tail_ratio == pytest.approx(4)


def test_size_preamp_budget_just_above_and_just_below_the_target():
    need = size_preamp().needed_supply
    above = size_preamp(budget=1.01 * need)
    assert above.fits
    assert above.gain == pytest.approx(14)
    assert above.feed_current == pytest.approx(above.needed_feed)
    below = size_preamp(budget=0.99 * need)
    assert not below.fits
    assert below.gain < 14
    assert below.supply_current == pytest.approx(0.99 * need)


def test_size_preamp_segments_at_the_settling_limit():
    # one segment into 24 fF is 102 ps
    assert size_preamp(time_constant=306e-12).segments == 3
    assert size_preamp(time_constant=305e-12).segments == 2
    assert size_preamp(time_constant=103e-12).segments == 1
    with pytest.raises(ValueError, match="time_constant"):
        size_preamp(time_constant=101e-12)


def test_size_preamp_budget_at_or_below_bias_is_refused():
    assert size_preamp(budget=10.1e-6).supply_current == pytest.approx(10.1e-6)
    for budget in (10e-6, 9.9e-6):
        with pytest.raises(ValueError, match="budget"):
            size_preamp(budget=budget)


# CORNERS

def test_repository_corners_and_their_model_lines():
    corners = read_corners()
    assert list(corners) == ["typical", "slow_hot", "fast_cold", "res_low_hot"]
    assert corners["typical"] == Corner("typical", "tt", "typ", "typ", 1.2, 27)
    lines = "\n".join(corners["res_low_hot"].models(Path("/kit")))
    for expected in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerRES.lib res_bcs",
                     "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_wcs", "cornerDIO.lib dio_ss"):
        assert expected in lines
    assert "dio_ff" in "\n".join(corners["fast_cold"].models(Path("/kit")))


@pytest.mark.parametrize("text, says", [
    ("[[corner]\nname = 'x'", "cannot read"),
    ("title = 'none'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nprocess = 'tt'\nvdd = 1.2\ntemp = 27\n", "without a name"),
    ("[[corner]]\nname = 'x'\nprocess = 'sf'\nvdd = 1.2\ntemp = 27\n", "process 'sf'"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nres = 'worst'\nvdd = 1.2\ntemp = 27\n", "res 'worst'"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\ntemp = 27\n", "x.vdd = None"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.2\n", "x.temp = None"),
    ("[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.2\ntemp = 27\n" * 2, "named twice"),
])
def test_garbled_corners_are_refused(tmp_path, text, says):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=says):
        read_corners(path)


def test_missing_corners_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_corners(tmp_path / "none.toml")


def test_unknown_corner_and_bad_level_are_refused():
    with pytest.raises(ValueError, match="corner = 'nominal'"):
        predict("nominal", 0.95)
    with pytest.raises(ValueError, match="corner = 3"):
        predict(3, 0.95)
    for vcm in (0, -0.95, None):
        with pytest.raises(ValueError, match="vcm"):
            predict("typical", vcm)


# PREDICTION

def test_prediction_at_typical_and_0_95_v():
    result = operating_point("typical", 0.95)
    # 10 tail units of 5 / 1 um against 2 on 10 uA, less the pair's share of the feeds' reference
    assert 42e-6 < result.tail_current < 55e-6
    assert 15.5 < result.gain_db < 19
    # two rppd segments of 0.5 x 7.3 um (7.7 kohm at 260 ohm/sq) beside the feeds' output resistance
    assert 6.5e3 < result.resistance < 7.7e3
    assert result.gain_db == pytest.approx(decibels(preamp_gain(result.collector_current, result.resistance, 27)))


def test_garbled_netlist_raises(tmp_path):
    netlist = tmp_path / "preamp.spice"
    text = sizing.NETLIST.read_text()
    assert "E VSS hbt_pair_n2" in text
    netlist.write_text(text.replace("E VSS hbt_pair_n2", "E VSS hbt_pair_n5"))
    with pytest.raises(SimulationError, match="ended with"):
        operating_point("typical", 0.95, netlist=netlist)


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(SimulationError, match="no netlist"):
        operating_point("typical", 0.95, netlist=tmp_path / "none.spice")


def test_missing_program_raises(tmp_path):
    with pytest.raises(SimulationError, match="did not run"):
        operating_point("typical", 0.95, program=str(tmp_path / "ngspice"))


FIGURES = ("load_current = 4.4e-05\nbase_current = 5e-08\nsupply = 1.2\noutp = 1.033\noutn = 1.033\n"
           "output_resistance = 8564\nreference_current = 5e-06\n")


@pytest.mark.parametrize("printed, code, says", [
    (FIGURES, 1, "ended with 1"),
    (FIGURES.replace("outn = 1.033\n", ""), 0, "printed no outn"),
    (FIGURES.replace("outp = 1.033", "outp = nan"), 0, "outp = 'nan'"),
    (FIGURES.replace("supply = 1.2", "supply = 1.2V"), 0, "supply = '1.2V'"),
    ("", 0, "printed no load_current"),
    (FIGURES.replace("reference_current = 5e-06\n", ""), 0, "printed no reference_current"),
    (FIGURES.replace("5e-06", "4.4e-05"), 0, "no current through the pair"),
    (FIGURES.replace("5e-06", "4.5e-05"), 0, "no current through the pair"),
    (FIGURES.replace("output_resistance = 8564", "output_resistance = 0"), 0, "no load"),
])
def test_failing_or_garbled_run_raises(tmp_path, printed, code, says):
    program = tmp_path / "fake_ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{printed}END\nexit {code}\n")
    program.chmod(0o755)
    with pytest.raises(SimulationError, match=says):
        operating_point("typical", 0.95, program=str(program))


def test_fake_run_with_good_figures_gives_their_gain(tmp_path):
    program = tmp_path / "fake_ngspice"
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{FIGURES}END\n")
    program.chmod(0o755)
    result = operating_point("typical", 0.95, program=str(program))
    # 44 uA from VDD less the 5 uA of the feeds' reference is 19.5 uA a side, into 8.564 kohm a side
    assert result.resistance == pytest.approx(8564, rel=1e-3)
    assert result.collector_current == pytest.approx(19.5e-6)
    assert result.tail_current == pytest.approx(39.05e-6)
    assert result.gain == pytest.approx(19.5e-6 * 8564 / 0.025865, rel=1e-3)


@pytest.mark.parametrize("outp, outn", [("1.000", "1.066"), ("1.066", "1.000")])
def test_unequal_outputs_give_the_same_level_in_either_order(tmp_path, outp, outn):
    program = tmp_path / "fake_ngspice"
    printed = FIGURES.replace("outp = 1.033", f"outp = {outp}").replace("outn = 1.033", f"outn = {outn}")
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{printed}END\n")
    program.chmod(0o755)
    result = operating_point("typical", 0.95, program=str(program))
    assert result.resistance == pytest.approx(8564)
    assert result.output_level == pytest.approx(1.033)


# TABLES

def test_tables_name_the_budget_sizing_and_each_corner():
    text = sizing_table(size_preamp())
    assert "missed" in text
    assert "1:4 from 10 uA" in text
    assert "6.57 (16.4 dB)" in text
    rows = prediction_table([Prediction("typical", 0.95, 1.2, 27, 39.3e-6, 19.6e-6, 8.5e3, 1.033, 6.45, 16.19),
                             Prediction("slow_hot", 1.1, 1.08, 80, 43.7e-6, 21.8e-6, 9.4e3, 0.875, 6.74, 16.57)])
    lines = rows.splitlines()
    assert len(lines) == 3
    assert lines[1].split() == ["typical", "0.95", "39.30", "19.60", "8.500", "1.033", "6.45", "16.19"]
    assert lines[2].split()[:2] == ["slow_hot", "1.10"]


# SETTLING BOUND

def test_least_current_for_22_9_db_at_80_c_on_22_3_ff_is_45_ua():
    # 14 x 30.43 mV x 22.3 fF / 210 ps, by hand
    current = sizing.least_collector_current(14, 22.3e-15, 210e-12, 80)
    assert current == pytest.approx(14 * 0.030431 * 22.3e-15 / 210e-12, rel=1e-3)
    assert current == pytest.approx(45.2e-6, rel=5e-3)


def test_least_current_scales_with_gain_and_capacitance_and_against_the_time():
    base = sizing.least_collector_current(8, 20e-15, 200e-12, 27)
    assert sizing.least_collector_current(16, 20e-15, 200e-12, 27) == pytest.approx(2 * base)
    assert sizing.least_collector_current(8, 40e-15, 200e-12, 27) == pytest.approx(2 * base)
    assert sizing.least_collector_current(8, 20e-15, 400e-12, 27) == pytest.approx(base / 2)


def test_output_capacitance_of_a_500_mhz_pole_on_8_kohm_is_39_8_ff():
    # 1 / (2 pi x 500e6 x 8e3) = 39.79 fF
    assert sizing.output_capacitance(500e6, 8e3) == pytest.approx(39.789e-15, rel=1e-4)
    # the pole halves where the capacitance doubles
    assert sizing.output_capacitance(250e6, 8e3) == pytest.approx(2 * sizing.output_capacitance(500e6, 8e3))


@pytest.mark.parametrize("f3db, resistance, name", [(0, 8e3, "f3db"), (-5e8, 8e3, "f3db"), (5e8, 0, "resistance"),
                                                    (5e8, float("nan"), "resistance"), ("5e8", 8e3, "f3db")])
def test_bad_pole_or_resistance_is_refused(f3db, resistance, name):
    with pytest.raises(ValueError, match=f"{name} = "):
        sizing.output_capacitance(f3db, resistance)


def test_gain_bound_of_18_db_on_the_measured_stage_is_32_6_ua():
    # 7.94 x 30.43 mV x 23.1 fF / 210 ps = 26.6 uA, times 7.016 / 5.721 = 32.6 uA a side
    text = sizing.gain_bound_table()
    row = next(line.split() for line in text.splitlines() if line.split()[:1] == ["18.0"])
    assert float(row[1]) == pytest.approx(32.6, abs=0.1)
    assert float(row[2]) == pytest.approx(65.2, abs=0.2)
    row = next(line.split() for line in text.splitlines() if line.split()[:1] == ["22.9"])
    assert float(row[1]) == pytest.approx(57.3, abs=0.1)


def test_gain_bound_scales_with_the_resistor_spread_in_either_order():
    wide = sizing.gain_bound_table((18.0,), slow=7e3, low=5e3)
    narrow = sizing.gain_bound_table((18.0,), slow=5e3, low=7e3)
    current = [float(text.splitlines()[-1].split()[1]) for text in (wide, narrow)]
    # (7 / 5) squared; the table prints 0.1 uA
    assert current[0] == pytest.approx(current[1] * 1.96, abs=0.1)
    with pytest.raises(ValueError, match="low = 0"):
        sizing.gain_bound_table((18.0,), low=0)


def test_load_for_gain_with_and_without_a_feed():
    plain = sizing.load_for_gain(8, 20e-6, 27)
    assert plain == pytest.approx(8 * sizing.thermal_voltage(27) / 20e-6)
    fed = sizing.load_for_gain(8, 20e-6, 27, feed_resistance=100e3)
    assert 1 / (1 / fed + 1 / 100e3) == pytest.approx(plain)
    assert fed > plain


@pytest.mark.parametrize("feed", [10e3, 8 * sizing.thermal_voltage(27) / 20e-6])
def test_feed_at_or_below_the_needed_resistance_is_refused(feed):
    with pytest.raises(ValueError, match="feed_resistance = .* is refused"):
        sizing.load_for_gain(8, 20e-6, 27, feed_resistance=feed)


@pytest.mark.parametrize("function, arguments, name", [
    (sizing.least_collector_current, (0, 20e-15), "gain"),
    (sizing.least_collector_current, (8, -1e-15), "capacitance"),
    (sizing.least_collector_current, (8, 20e-15, 0), "time_constant"),
    (sizing.load_for_gain, (8, 0), "current"),
    (sizing.load_for_gain, (8, 1e-6, 27, -5.0), "feed_resistance"),
])
def test_bad_bound_argument_is_refused_by_name(function, arguments, name):
    with pytest.raises(ValueError, match=rf"{name} = "):
        function(*arguments)
