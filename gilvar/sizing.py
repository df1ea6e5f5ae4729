"""Preamplifier sizing from the comparator relations, and its predicted gain at the corners."""
import math
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from gilvar import spice
from gilvar.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "signoff" / "corners.toml"
NETLIST = ROOT / "cells" / "preamp.spice"

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15  # K

# DESIGN INPUTS
TARGET_GAIN = 14.0  # from the latch study, 22.9 dB
COMMON_MODE_DROP = 0.17  # V below VDD at most
OUTPUT_TIME_CONSTANT = 210e-12  # s
OUTPUT_CAPACITANCE = 24e-15  # F on each output
SEGMENT_RESISTANCE = 4.25e3  # ohm, one rppd segment of 0.5 x 8.1 um at typical
CURRENT_BUDGET = 50e-6  # A, tail and bias at the fast corner, 66 uW at 1.32 V
BIAS_CURRENT = 10e-6  # A into IBIAS
DESIGN_TEMPERATURE = 27.0  # C
PAIR_UNITS = 2  # per side, the fewest that the offset budget allows (hbt_pair_n2, sigma 2.59 mV of dVbe)

# MEASURED ON THE EXTRACTED STAGE (signoff run signoff/preamp.toml, 2026-12-25 21:23 UTC)
MEASURED_CAPACITANCE = 23.1e-15  # F on each output at ss and 80 C: f3db 980 MHz on 7.016 kohm
MEASURED_SLOW_RESISTANCE = 7.016e3  # ohm a side at ss and 80 C, 0.95 V
MEASURED_LOW_RESISTANCE = 5.721e3  # ohm a side at res_low_hot, 0.95 V
MEASURED_FEED_RESISTANCE = 119.7e3  # ohm, each feed at res_low_hot and 0.95 V (scripts/preamp_study.py feeds, 21:23 UTC)
BOUND_TEMPERATURE = 80.0  # C, where both rows bind

# ngspice prints these from the operating point
FIGURES = ("load_current", "base_current", "supply", "outp", "outn", "output_resistance", "reference_current")
TIMEOUT = 300  # s, a hung run fails
PROCESSES = ("tt", "ss", "ff")
RESISTOR_CORNERS = ("typ", "wcs", "bcs")
DIODE_CORNERS = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}  # the kit has no mixed diode corners


# ARGUMENT CHECKS

def _number(name, value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is refused: {what}")
    return float(value)


def _positive(name, value, what):
    number = _number(name, value, what)
    if number <= 0:
        raise ValueError(f"{name} = {value!r} is refused: {what}")
    return number


def _temperature(name, value):
    what = f"a temperature in C above {-ZERO_CELSIUS:g}"
    number = _number(name, value, what)
    if number + ZERO_CELSIUS <= 0:
        raise ValueError(f"{name} = {value!r} is refused: {what}")
    return number


# RELATIONS

def thermal_voltage(temp_c):
    """k T / q in V."""
    temp_c = _temperature("temp_c", temp_c)
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def resolution(swing, gain):
    """Smallest input in V that the preamplifier lifts to the full swing: (VOH - VOL) / Av."""
    swing = _positive("swing", swing, "a positive voltage in V")
    gain = _positive("gain", gain, "a positive gain in V/V")
    return swing / gain


def gain_for_resolution(swing, resolution):
    """Gain in V/V that lifts resolution to swing."""
    swing = _positive("swing", swing, "a positive voltage in V")
    resolution = _positive("resolution", resolution, "a positive voltage in V")
    return swing / resolution


def decibels(gain):
    gain = _positive("gain", gain, "a positive gain in V/V")
    return 20 * math.log10(gain)


def regeneration_time(tau, swing, dv0):
    """Time in s for the latch to grow dv0 to swing: tau ln(swing / dv0)."""
    tau = _positive("tau", tau, "a positive time constant in s")
    swing = _positive("swing", swing, "a positive voltage in V")
    dv0 = _positive("dv0", dv0, "a positive voltage in V")
    if dv0 >= swing:
        raise ValueError(f"dv0 = {dv0!r} is refused: it must be below swing = {swing!r}")
    return tau * math.log(swing / dv0)


def preamp_gain(ic, r, temp_c):
    """gm R of one side, gm = Ic / VT."""
    ic = _positive("ic", ic, "a positive current in A")
    r = _positive("r", r, "a positive resistance in ohm")
    return ic * r / thermal_voltage(temp_c)


# SETTLING BOUND

def least_collector_current(gain, capacitance, time_constant=OUTPUT_TIME_CONSTANT, temp_c=DESIGN_TEMPERATURE):
    """Least collector current in A a side for a gain with the output's R C at most time_constant.

    Gain is Ic R / VT and R is at most time_constant / C, so Ic >= gain VT C / time_constant, whatever part of
    Ic feed sources carry: they lower the drop across the loads, not the current that the gain needs.
    """
    gain = _positive("gain", gain, "a positive gain in V/V")
    capacitance = _positive("capacitance", capacitance, "a positive capacitance in F")
    time_constant = _positive("time_constant", time_constant, "a positive time constant in s")
    return gain * thermal_voltage(temp_c) * capacitance / time_constant


def output_capacitance(f3db, resistance):
    """Capacitance in F on an output whose single pole at f3db in Hz sits on resistance in ohm: 1 / (2 pi f R)."""
    f3db = _positive("f3db", f3db, "a positive frequency in Hz")
    resistance = _positive("resistance", resistance, "a positive resistance in ohm")
    return 1 / (2 * math.pi * f3db * resistance)


def load_for_gain(gain, current, temp_c=DESIGN_TEMPERATURE, feed_resistance=math.inf):
    """Load resistance in ohm a side that gives gain at current a side, in parallel with the feed source's
    output resistance."""
    gain = _positive("gain", gain, "a positive gain in V/V")
    current = _positive("current", current, "a positive current in A")
    if feed_resistance != math.inf:
        feed_resistance = _positive("feed_resistance", feed_resistance, "a positive resistance in ohm or math.inf")
    needed = gain * thermal_voltage(temp_c) / current
    if needed >= feed_resistance:
        raise ValueError(f"feed_resistance = {feed_resistance!r} is refused: the gain needs {needed:.6g} ohm on the "
                         "output, so the feed must have more")
    return 1 / (1 / needed - 1 / feed_resistance)


def gain_bound_table(gains_db=(18.0, 22.9), capacitance=MEASURED_CAPACITANCE, slow=MEASURED_SLOW_RESISTANCE,
                     low=MEASURED_LOW_RESISTANCE, feed=MEASURED_FEED_RESISTANCE, temp_c=BOUND_TEMPERATURE):
    """The least collector current a side for each gain at the low-resistor corner with R C at most the settling
    limit at the slow corner, whose loads are slow / low times higher; and the load beside the feed that gives
    the gain at that current."""
    ratio = _positive("slow", slow, "a positive resistance in ohm") / _positive("low", low, "a positive resistance in ohm")
    lines = [f"BOUND (design review C4-1) at {temp_c:g} C, C = {1e15 * capacitance:.1f} fF, R C at most "
             f"{1e12 * OUTPUT_TIME_CONSTANT:g} ps where the loads are {ratio:.3f} times those of the gain's corner",
             f"{'gain dB':>8} {'Ic uA':>7} {'tail uA':>8} {'load kohm':>10}"]
    for gain_db in gains_db:
        gain = 10 ** (_number("gain_db", gain_db, "a gain in dB") / 20)
        current = least_collector_current(gain, capacitance, OUTPUT_TIME_CONSTANT, temp_c) * ratio
        load = load_for_gain(gain, current, temp_c, feed)
        lines.append(f"{gain_db:>8.1f} {1e6 * current:>7.1f} {2e6 * current:>8.1f} {1e-3 * load:>10.3f}")
    return "\n".join(lines)


# SIZING

@dataclass(frozen=True)
class Sizing:
    target_gain: float
    temp_c: float
    budget: float  # A, tail and bias
    bias: float  # A into IBIAS
    needed_current: float  # A a side for the target
    needed_feed: float  # A a side that feed sources add for the target
    needed_supply: float  # A, tail and bias for the target
    fits: bool  # False: the fields below are what the budget allows, not the target
    units: int  # a side
    segments: int  # a side
    resistance: float  # ohm a side
    collector_current: float  # A a side
    feed_current: float  # A a side
    tail_ratio: float  # tail over bias
    tail_current: float  # A
    supply_current: float  # A, tail and bias
    gain: float


def size_preamp(gain=TARGET_GAIN, drop=COMMON_MODE_DROP, time_constant=OUTPUT_TIME_CONSTANT,
                capacitance=OUTPUT_CAPACITANCE, segment=SEGMENT_RESISTANCE, budget=CURRENT_BUDGET,
                bias=BIAS_CURRENT, temp_c=DESIGN_TEMPERATURE):
    """Loads, currents and tail ratio for a target gain, or what the current budget allows when it falls short."""
    gain = _positive("gain", gain, "a positive gain in V/V")
    drop = _positive("drop", drop, "a positive voltage in V")
    time_constant = _positive("time_constant", time_constant, "a positive time constant in s")
    capacitance = _positive("capacitance", capacitance, "a positive capacitance in F")
    segment = _positive("segment", segment, "a positive resistance in ohm")
    budget = _positive("budget", budget, "a positive current in A")
    bias = _positive("bias", bias, "a positive current in A")
    thermal = thermal_voltage(temp_c)
    if budget <= bias:
        raise ValueError(f"budget = {budget!r} is refused: it must exceed bias = {bias!r}")

    # loads
    # The margin keeps a time constant of exactly n segments from rounding down to n - 1.
    segments = math.floor(time_constant / capacitance / segment * (1 + 1e-9))
    if segments < 1:
        raise ValueError(f"time_constant = {time_constant!r} is refused: it allows less than one segment "
                         f"of {segment:g} ohm into {capacitance:g} F")
    resistance = segments * segment

    # target
    needed = gain * thermal / resistance
    needed_supply = 2 * needed + bias
    fits = needed_supply <= budget * (1 + 1e-9)

    # budget
    current = needed if fits else (budget - bias) / 2
    return Sizing(
        target_gain=gain, temp_c=float(temp_c), budget=budget, bias=bias, needed_current=needed,
        needed_feed=max(0.0, needed - drop / resistance), needed_supply=needed_supply, fits=fits,
        units=PAIR_UNITS, segments=segments, resistance=resistance, collector_current=current,
        feed_current=max(0.0, current - drop / resistance), tail_ratio=2 * current / bias,
        tail_current=2 * current, supply_current=2 * current + bias, gain=current * resistance / thermal)


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    hbt: str
    vdd: float
    temp: float

    def models(self, kit):
        folder = kit / "models"
        return [
            f".lib {folder}/cornerMOSlv.lib mos_{self.process}",
            f".lib {folder}/cornerMOShv.lib mos_{self.process}",
            f".lib {folder}/cornerRES.lib res_{self.res}",
            f".lib {folder}/cornerCAP.lib cap_typ",
            f".lib {folder}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {folder}/cornerDIO.lib {DIODE_CORNERS[self.process]}",
        ]


def read_corners(path=CORNERS):
    """{name: Corner} from a corners file of [[corner]] tables."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read corners from {path}: {error}") from None
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise ValueError(f"{path}: no [[corner]] tables")
    corners = {}
    for table in tables:
        name = table.get("name")
        if not isinstance(name, str) or not name:
            raise ValueError(f"{path}: a corner without a name")
        if name in corners:
            raise ValueError(f"{path}: corner {name} named twice")
        process = table.get("process")
        res = table.get("res", "typ")
        hbt = table.get("hbt", "typ")
        if process not in PROCESSES:
            raise ValueError(f"{path}: corner {name} has process {process!r}, not one of {', '.join(PROCESSES)}")
        for key, value in (("res", res), ("hbt", hbt)):
            if value not in RESISTOR_CORNERS:
                raise ValueError(f"{path}: corner {name} has {key} {value!r}, not one of "
                                 f"{', '.join(RESISTOR_CORNERS)}")
        vdd = _positive(f"{name}.vdd", table.get("vdd"), "a positive supply in V")
        temp = _temperature(f"{name}.temp", table.get("temp"))
        corners[name] = Corner(name, process, res, hbt, vdd, temp)
    return corners


# PREDICTION

@dataclass(frozen=True)
class Prediction:
    corner: str
    vcm: float  # V
    vdd: float  # V
    temp_c: float
    tail_current: float  # A, collector and base currents of the pair
    collector_current: float  # A a side
    resistance: float  # ohm a side, the loads with the feeds and the pair's collectors
    output_level: float  # V, mean of OUTP and OUTN
    gain: float
    gain_db: float


def deck(corner, vcm, netlist, kit):
    """Operating point of the preamplifier with both inputs at vcm and IBIAS fed from its own supply, the
    resistance of each output at 1 MHz, and the supply current with the pair switched off."""
    # With the pair on, VDD carries both collector currents and the feeds' reference; with the inputs at 0 V
    # the feeds' current turns back through the loads, and VDD carries the reference alone. Equal and opposite
    # currents into OUTP and OUTN see the resistance of one side from each to the emitters.
    return "\n".join([
        f"preamp operating point at {corner.name}, vcm {vcm:g} V",
        *corner.models(kit),
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".include {netlist}",
        "xdut inp inp outp outn ibias vdd 0 preamp",
        "vload vdd 0 {vdd}",
        "vreference reference 0 {vdd}",
        f"ireference reference ibias {BIAS_CURRENT:g}",
        f"vinput inp 0 {vcm:g}",
        "iinjectp 0 outp dc 0 ac 0.5",
        "iinjectn 0 outn dc 0 ac -0.5",
        ".control",
        "op",
        "let load_current = -i(vload)",
        "let base_current = -i(vinput)",
        "let supply = v(vdd)",
        "let outp = v(outp)",
        "let outn = v(outn)",
        "print load_current base_current supply outp outn",
        "ac lin 1 1e6 1e6",
        "let output_resistance = mag(v(outp) - v(outn))",
        "print output_resistance",
        "alter vinput dc = 0",
        "op",
        "let reference_current = -i(vload)",
        "print reference_current",
        ".endc",
        ".end",
        "",
    ])


def simulate(text, folder, program="ngspice"):
    """Printed figures of one ngspice batch run in folder; a failed run or a missing figure raises."""
    result = spice.batch(text, folder, program=program, timeout=TIMEOUT)
    output = result.stdout + result.stderr

    # figures
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.M))
    figures = {}
    for name in FIGURES:
        if name not in printed:
            raise SimulationError(f"{program} printed no {name} in {folder}:\n{output[-2000:]}")
        try:
            value = float(printed[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"{program} printed {name} = {printed[name]!r} in {folder}")
        figures[name] = value
    return figures


def operating_point(corner, vcm, netlist=NETLIST, program="ngspice", corners=CORNERS):
    """Tail current, output resistance and gain Ic R / VT of the built preamplifier at a corner."""
    if isinstance(corner, str):
        known = read_corners(corners)
        if corner not in known:
            raise ValueError(f"corner = {corner!r} is refused: one of {', '.join(known)}")
        corner = known[corner]
    elif not isinstance(corner, Corner):
        raise ValueError(f"corner = {corner!r} is refused: a corner name or a Corner")
    vcm = _positive("vcm", vcm, "a positive input level in V")
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SimulationError(f"no netlist {netlist}")
    kit = spice.kit()
    with tempfile.TemporaryDirectory(prefix="preamp_op_") as folder:
        figures = simulate(deck(corner, vcm, netlist, kit), folder, program)

    # gain
    # The pair's collector currents are what VDD carries beyond the feeds' reference.
    pair = figures["load_current"] - figures["reference_current"]
    resistance = figures["output_resistance"]
    if pair <= 0 or resistance <= 0:
        raise SimulationError(f"{corner.name} at {vcm:g} V: {pair:g} A through the pair and {resistance:g} ohm "
                              "on each output, no current through the pair or no load")
    collector = pair / 2
    gain = preamp_gain(collector, resistance, corner.temp)
    return Prediction(
        corner=corner.name, vcm=vcm, vdd=corner.vdd, temp_c=corner.temp,
        tail_current=pair + figures["base_current"], collector_current=collector, resistance=resistance,
        output_level=(figures["outp"] + figures["outn"]) / 2, gain=gain, gain_db=decibels(gain))


def predict(corner, vcm, **options):
    """Predicted gain in dB at a corner and input common mode."""
    return operating_point(corner, vcm, **options).gain_db


# COMMAND LINE

def sizing_table(sizing):
    thermal = thermal_voltage(sizing.temp_c)
    lines = [
        f"SIZING at {sizing.temp_c:g} C, VT = {1e3 * thermal:.2f} mV",
        f"target gain          {sizing.target_gain:.2f} ({decibels(sizing.target_gain):.1f} dB)",
        f"target Ic a side     {1e6 * sizing.needed_current:.2f} uA",
        f"target feed a side   {1e6 * sizing.needed_feed:.2f} uA",
        f"target supply        {1e6 * sizing.needed_supply:.2f} uA",
        f"budget               {1e6 * sizing.budget:.2f} uA, {'met' if sizing.fits else 'missed; its sizing follows'}",
        f"units a side         {sizing.units}",
        f"segments a side      {sizing.segments}",
        f"load a side          {1e-3 * sizing.resistance:.2f} kohm",
        f"Ic a side            {1e6 * sizing.collector_current:.2f} uA",
        f"feed a side          {1e6 * sizing.feed_current:.2f} uA",
        f"tail                 {1e6 * sizing.tail_current:.2f} uA",
        f"tail ratio           1:{sizing.tail_ratio:.3g} from {1e6 * sizing.bias:g} uA",
        f"supply               {1e6 * sizing.supply_current:.2f} uA",
        f"gain                 {sizing.gain:.2f} ({decibels(sizing.gain):.1f} dB)",
    ]
    return "\n".join(lines)


def prediction_table(predictions):
    lines = [f"{'corner':<12} {'vcm V':>6} {'tail uA':>8} {'Ic uA':>7} {'R kohm':>7} {'out V':>6} "
             f"{'gain':>6} {'dB':>6}"]
    for item in predictions:
        lines.append(f"{item.corner:<12} {item.vcm:>6.2f} {1e6 * item.tail_current:>8.2f} "
                     f"{1e6 * item.collector_current:>7.2f} {1e-3 * item.resistance:>7.3f} "
                     f"{item.output_level:>6.3f} {item.gain:>6.2f} {item.gain_db:>6.2f}")
    return "\n".join(lines)


def main():
    print(sizing_table(size_preamp()))
    print()
    print(gain_bound_table())
    print()
    print("PREDICTION, Av = Ic R / VT from the operating point of cells/preamp.spice")
    try:
        predictions = [operating_point(name, vcm) for vcm in (0.95, 1.10) for name in read_corners()]
    except (SimulationError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(prediction_table(predictions))
    return 0


if __name__ == "__main__":
    sys.exit(main())
