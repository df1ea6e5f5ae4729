"""Delay, regeneration and power of a latched comparator from an ngspice wrdata file."""
import argparse
import bisect
import math
import re
import sys
from dataclasses import dataclass, field

BAND = (0.025, 0.2)  # of vdd, where ln|a - b| is fitted
SIGNS = {"+": 1, "-": -1}


class MeasureError(Exception):
    pass


@dataclass
class Cycle:
    index: int  # 1 for the first clock window
    sign: str  # "+" where OUTP must end high
    delay: float  # s, from the CLK 50 % rise
    latch: float  # s, until either latch node first crosses vdd/2
    buffer: float  # s, delay - latch
    tau: float  # s


@dataclass
class Report:
    cycles: list
    delay: float  # worst over the cycles, s
    delay_cycle: int
    delay_sign: str
    delay_plus: float  # worst of the '+' cycles, None without one
    delay_minus: float
    latch: float  # of the worst-delay cycle
    buffer: float
    tau: float  # largest over the cycles
    tau_cycle: int
    levels: dict = field(default_factory=dict)  # node -> (lowest, highest) V before the CLK rises
    power_uw: float = None  # None unless supply and clock source were given
    step: float = None  # worst delay of the cycles right after an untimed one, s; None without one


# READING

def read_wrdata(path):
    """Columns of a file written by wrdata after wr_singlescale and wr_vecnames, keyed by header name."""
    try:
        with open(path) as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    # HEADER
    names = rows[0][1]
    if "time" not in names:
        raise MeasureError(f"{path}: no time in the header {' '.join(names)!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: {', '.join(repeated)} named twice in the header")

    # ROWS
    columns = {name: [] for name in names}
    numbers = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields for {len(names)} names")
        for name, word in zip(names, fields):
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {word!r} under {name} is not a number")
            columns[name].append(value)
        numbers.append(number)
    times = columns["time"]
    if not times:
        raise MeasureError(f"{path} holds a header and no data")
    # wrdata prints 8 digits unless numdgt is set, which can repeat a time at fine steps
    for position in range(1, len(times)):
        if times[position] <= times[position - 1]:
            raise MeasureError(f"{path} line {numbers[position]}: time {times[position]:.9g} does not increase"
                               f" from {times[position - 1]:.9g}")
    return columns


# WAVEFORMS

def crossings(times, values, level):
    """(time, +1 rising or -1 falling) where values pass level, interpolated between samples.

    Samples exactly on the level take no side: touching the level and going back is no crossing,
    and a crossing that rests on the level is placed where it first reaches it.
    """
    if len(times) != len(values):
        raise MeasureError(f"{len(values)} values for {len(times)} times")
    found = []
    last = None  # the last sample off the level
    for position, value in enumerate(values):
        if value == level:
            continue
        if last is not None and (value > level) != (values[last] > level):
            following = last + 1
            fraction = (level - values[last]) / (values[following] - values[last])
            time = times[last] + fraction * (times[following] - times[last])
            found.append((time, 1 if value > level else -1))
        last = position
    return found


def level_at(times, values, time, name):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{name} is wanted at {time:.6g} s, outside the data from {times[0]:.6g} s"
                           f" to {times[-1]:.6g} s")
    position = bisect.bisect_left(times, time)
    if times[position] == time:
        return values[position]
    t1, t2 = times[position - 1], times[position]
    return values[position - 1] + (values[position] - values[position - 1]) * (time - t1) / (t2 - t1)


def integral(times, values, start, end, name):
    """Trapezoidal integral from start to end, both ends interpolated."""
    points = [(start, level_at(times, values, start, name))]
    points += [(times[position], values[position])
               for position in range(bisect.bisect_right(times, start), bisect.bisect_left(times, end))]
    points.append((end, level_at(times, values, end, name)))
    return sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))


def time_constant(times, difference, rise, fall, vdd, index):
    """1 / slope of the least-squares line through ln|a - b| on its first rise through the band."""
    low, high = BAND[0] * vdd, BAND[1] * vdd
    band = []
    for position in range(bisect.bisect_right(times, rise), bisect.bisect_right(times, fall)):
        value = difference[position]
        if value > high:
            break
        # A dip below the band means the rise through it has not begun
        if value < low:
            band = []
        else:
            band.append((times[position] - rise, math.log(value)))
    if len(band) < 3:
        raise MeasureError(f"cycle {index}: {len(band)} samples of |a - b| between {low:.4g} V and {high:.4g} V,"
                           f" 3 needed for the time constant")
    mean_time = sum(time for time, _ in band) / len(band)
    mean_log = sum(log for _, log in band) / len(band)
    spread = sum((time - mean_time) ** 2 for time, _ in band)
    slope = sum((time - mean_time) * (log - mean_log) for time, log in band) / spread
    if not slope > 0:
        raise MeasureError(f"cycle {index}: ln|a - b| does not grow through the band (slope {slope:.4g} /s)")
    return 1 / slope


# MEASURING

def parse_signs(signs):
    signs = list(signs)
    wrong = sorted({repr(sign) for sign in signs if sign not in SIGNS})
    if wrong:
        raise MeasureError(f"signs hold {', '.join(wrong)}; only '+' and '-' are known")
    if not signs:
        raise MeasureError("no signs, so no cycle to measure")
    return signs


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name!r}; the data has {', '.join(data)}")
    if len(data[name]) != len(data["time"]):
        raise MeasureError(f"{len(data[name])} values in {name!r} for {len(data['time'])} times")
    return data[name]


def pair(names, what):
    names = tuple(names)
    if len(names) != 2:
        raise MeasureError(f"{what} names {len(names)} columns, not 2")
    return names


def clock_windows(times, clock_values, level, count, clock):
    """(rise, fall) of the first count clock windows, each a rise through level and the fall after it."""
    windows = []
    rise = None
    for time, direction in crossings(times, clock_values, level):
        if direction > 0:
            rise = time
        elif rise is not None:
            windows.append((rise, time))
            rise = None
    if len(windows) < count:
        raise MeasureError(f"{len(windows)} complete clock windows in {clock} for {count} cycles")
    return windows[:count]


def decisions(data, *, vdd, count, clock, outputs):
    """'+', '-' or None (both outputs on one side of vdd/2) at the end of each of the first count windows."""
    if not vdd > 0 or not isinstance(count, int) or count < 1:
        raise MeasureError(f"vdd {vdd} must be positive and count {count!r} a whole number above 0")
    outp, outn = pair(outputs, "outputs")
    if "time" not in data:
        raise MeasureError("no time column")
    times = data["time"]
    values = {name: column(data, name) for name in (clock, outp, outn)}
    found = []
    for rise, fall in clock_windows(times, values[clock], vdd / 2, count, clock):
        high = [level_at(times, values[name], fall, name) > vdd / 2 for name in (outp, outn)]
        found.append({(True, False): "+", (False, True): "-"}.get(tuple(high)))
    return found


def end_differences(data, *, vdd, count, clock, outputs):
    """OUTP - OUTN in V at the end of each of the first count clock windows."""
    outp, outn = pair(outputs, "outputs")
    if "time" not in data:
        raise MeasureError("no time column")
    times = data["time"]
    values = {name: column(data, name) for name in (clock, outp, outn)}
    return [level_at(times, values[outp], fall, outp) - level_at(times, values[outn], fall, outn)
            for _, fall in clock_windows(times, values[clock], vdd / 2, count, clock)]


def wrong_cycles(inputs, found):
    """Cycle numbers (from 1) whose decision is not the sign of its input; an undecided cycle is wrong."""
    if len(inputs) != len(found) or not inputs:
        raise MeasureError(f"{len(inputs)} inputs and {len(found)} decisions; they must pair up, one or more")
    if 0 in inputs:
        raise MeasureError(f"an input of 0 V in cycle {inputs.index(0) + 1} has no sign to decide")
    return [index + 1 for index, (value, decision) in enumerate(zip(inputs, found))
            if decision != ("+" if value > 0 else "-")]


def switching_point(inputs, found):
    """Input at which a ramp's decisions change for good, midway between the last wrong and the first right step.

    inputs holds the ramp's differential input a cycle, found its decisions. The decision of the last
    step must be the ramp's own sign (+ for a rising ramp), the first step's the other, and every step
    after the switch must keep the last sign; an undecided step counts as wrong.
    """
    if len(inputs) != len(found) or len(inputs) < 2:
        raise MeasureError(f"{len(inputs)} inputs and {len(found)} decisions; a ramp needs two or more of each")
    rising = inputs[-1] > inputs[0]
    final = "+" if rising else "-"
    if found[-1] != final or found[0] != ("-" if rising else "+"):
        raise MeasureError(f"the ramp from {inputs[0]:g} to {inputs[-1]:g} does not switch from the other sign to "
                           f"{final} (first {found[0]}, last {found[-1]})")
    last_wrong = max(position for position, decision in enumerate(found) if decision != final)
    return (inputs[last_wrong] + inputs[last_wrong + 1]) / 2


def power(data, *, vdd, period, start, count, supply, clock_source):
    """uW over count clock periods from start: every current from the supply, and vdd times the charge that the
    clock source delivers a cycle (its positive part only, as a driver from VDD would give it)."""
    if not count >= 1:
        raise MeasureError(f"power over {count} cycles: one or more needed")
    times = data["time"]
    end = start + count * period
    supply_power = -vdd * integral(times, column(data, supply), start, end, supply) / (end - start)
    delivered = [max(-current, 0.0) for current in column(data, clock_source)]
    charge = integral(times, delivered, start, end, clock_source) / count
    return (supply_power + vdd * charge / period) * 1e6


def measure(data, *, vdd, period, signs, clock, outputs, latch, sample=(), supply=None, clock_source=None,
            before=20e-12, untimed=()):
    """Report of the cycles; every cycle must end decided on its sign's side, and those numbered in untimed (from
    1) are decided but not timed."""
    signs = parse_signs(signs)
    untimed = set(untimed)
    outside = sorted(number for number in untimed if not (isinstance(number, int) and 1 <= number <= len(signs)))
    if outside:
        raise MeasureError(f"untimed cycles {', '.join(map(str, outside))} are not among cycles 1 to {len(signs)}")
    if len(untimed) == len(signs):
        raise MeasureError("every cycle is untimed, so none is timed")
    if not vdd > 0 or not period > 0:
        raise MeasureError(f"vdd {vdd} and period {period} must both be positive")
    if (supply is None) != (clock_source is None):
        raise MeasureError("power needs both the supply and the clock source column")
    outp, outn = pair(outputs, "outputs")
    a, b = pair(latch, "latch")
    if "time" not in data:
        raise MeasureError("no time column")
    times = data["time"]
    names = [clock, outp, outn, a, b, *sample] + ([supply, clock_source] if supply is not None else [])
    values = {name: column(data, name) for name in names}
    keys = {}
    for node in sample:
        keys.setdefault(figure_name(node), []).append(node)
    for key, nodes in keys.items():
        if len(nodes) > 1:
            raise MeasureError(f"sample nodes {', '.join(nodes)} would all print as {key}")
    half = vdd / 2

    # CLOCK WINDOWS
    windows = clock_windows(times, values[clock], half, len(signs), clock)

    # CYCLES
    switching = sorted(time for name in (outp, outn) for time, _ in crossings(times, values[name], half))
    difference = [abs(x - y) for x, y in zip(values[a], values[b])]
    latch_crossings = sorted(time for name in (a, b) for time, _ in crossings(times, values[name], half))
    # FINAL STATES
    # Every wrong or unresolved decision is named before any cycle is timed.
    found = decisions(data, vdd=vdd, count=len(signs), clock=clock, outputs=outputs)
    wrong = []
    for index in wrong_cycles([SIGNS[sign] for sign in signs], found):
        fall, sign = windows[index - 1][1], signs[index - 1]
        levels = {name: level_at(times, values[name], fall, name) for name in (outp, outn)}
        wrong.append(f"cycle {index} sign {sign}: {outp} {levels[outp]:.4g} V and {outn} {levels[outn]:.4g} V"
                     f" at the end of the window, {outp if sign == '+' else outn} should be high")
    if wrong:
        raise MeasureError("; ".join(wrong))

    cycles = []
    for index, (sign, (rise, fall)) in enumerate(zip(signs, windows), 1):
        if index in untimed:
            continue
        inside = [time for time in switching if rise < time <= fall]
        if not inside:
            raise MeasureError(f"cycle {index}: neither {outp} nor {outn} crosses {half:.4g} V between the clock"
                               f" rise at {rise:.6g} s and its fall at {fall:.6g} s")
        delay = inside[-1] - rise

        # LATCH
        if level_at(times, difference, rise, f"|{a} - {b}|") >= half:
            raise MeasureError(f"cycle {index}: |{a} - {b}| is already {half:.4g} V or more at the clock rise")
        reached = [time for time in latch_crossings if rise < time <= fall]
        if not reached:
            raise MeasureError(f"cycle {index}: neither {a} nor {b} crosses {half:.4g} V in the window")
        latch_time = reached[0] - rise
        tau = time_constant(times, difference, rise, fall, vdd, index)
        cycles.append(Cycle(index, sign, delay, latch_time, delay - latch_time, tau))

    # LEVELS
    levels = {}
    for node in sample:
        found = [level_at(times, values[node], rise - before, node) for rise, _ in windows]
        levels[node] = (min(found), max(found))

    # POWER
    power_uw = None
    if supply is not None:
        power_uw = power(data, vdd=vdd, period=period, start=windows[0][0], count=len(signs), supply=supply,
                         clock_source=clock_source)

    # SUMMARY
    worst = max(cycles, key=lambda cycle: (cycle.delay, -cycle.index))
    widest = max(cycles, key=lambda cycle: (cycle.tau, -cycle.index))
    by_sign = {sign: max((cycle.delay for cycle in cycles if cycle.sign == sign), default=None) for sign in SIGNS}
    step = max((cycle.delay for cycle in cycles if cycle.index - 1 in untimed), default=None)
    return Report(cycles=cycles, delay=worst.delay, delay_cycle=worst.index, delay_sign=worst.sign,
                  delay_plus=by_sign["+"], delay_minus=by_sign["-"], latch=worst.latch, buffer=worst.buffer,
                  tau=widest.tau, tau_cycle=widest.index, levels=levels, power_uw=power_uw, step=step)


# REPORT

def figure_name(node):
    """v(xl.sa) -> xl_sa."""
    voltage = re.fullmatch(r"\s*v\((.*)\)\s*", node, re.IGNORECASE)
    name = re.sub(r"[^a-z0-9_]+", "_", (voltage.group(1) if voltage else node).lower()).strip("_")
    if not name:
        raise MeasureError(f"node {node!r} leaves no name for a figure")
    return name


def format_report(report):
    lines = [f"delay_ps = {report.delay * 1e12:.6g}", f"delay_sign = {SIGNS[report.delay_sign]:+d}"]
    # A sign the cycles never had has no worst delay, and no line
    for name, delay in (("delay_plus_ps", report.delay_plus), ("delay_minus_ps", report.delay_minus)):
        if delay is not None:
            lines.append(f"{name} = {delay * 1e12:.6g}")
    # The first decision starts from the operating point, not from a reset, so it is printed apart from the rest.
    first = report.cycles[0]
    if first.index == 1:
        lines.append(f"first_delay_ps = {first.delay * 1e12:.6g}")
    later = [cycle.delay for cycle in report.cycles if cycle.index > 1]
    if later:
        lines.append(f"later_delay_ps = {max(later) * 1e12:.6g}")
    # A decision right after an untimed one of the other sign starts from that decision's memory.
    if report.step is not None:
        lines.append(f"step_delay_ps = {report.step * 1e12:.6g}")
    lines += [f"latch_ps = {report.latch * 1e12:.6g}",
              f"buffer_ps = {report.buffer * 1e12:.6g}",
              f"tau_ps = {report.tau * 1e12:.6g}"]
    if report.power_uw is not None:
        lines.append(f"power_uw = {report.power_uw:.6g}")
    for node, (lowest, highest) in report.levels.items():
        key = figure_name(node)
        lines += [f"level_min_{key}_v = {lowest:.6g}", f"level_max_{key}_v = {highest:.6g}"]
    return lines


# COMMAND LINE

def joined_signs(argv=None):
    """The command line with '--signs VALUE' joined into '--signs=VALUE': argparse takes a value such as '-+-'
    for an option."""
    argv = list(sys.argv[1:] if argv is None else argv)
    for position, word in enumerate(argv[:-1]):
        if word == "--signs":
            argv[position:position + 2] = [f"--signs={argv[position + 1]}"]
            break
    return argv


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.measure")
    parser.add_argument("file", help="wrdata output, written after wr_singlescale and wr_vecnames")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--period", type=float, required=True, help="clock period in s")
    parser.add_argument("--signs", required=True, help="one '+' or '-' a cycle; '+' where OUTP must end high")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--outputs", nargs=2, required=True, metavar=("OUTP", "OUTN"))
    parser.add_argument("--latch", nargs=2, required=True, metavar=("A", "B"))
    parser.add_argument("--sample", nargs="+", action="extend", default=[], metavar="NODE")
    parser.add_argument("--supply")
    parser.add_argument("--clock-source")
    parser.add_argument("--before", type=float, default=20e-12, help="sample the nodes this long before CLK rises")
    parser.add_argument("--untimed", type=int, nargs="+", default=[], metavar="CYCLE",
                        help="cycles, from 1, that must be decided right but are not timed")
    arguments = parser.parse_args(joined_signs(argv))

    try:
        data = read_wrdata(arguments.file)
        report = measure(data, vdd=arguments.vdd, period=arguments.period, signs=arguments.signs,
                         clock=arguments.clock, outputs=arguments.outputs, latch=arguments.latch,
                         sample=arguments.sample, supply=arguments.supply, clock_source=arguments.clock_source,
                         before=arguments.before, untimed=arguments.untimed)
    except MeasureError as error:
        print(f"measure: FAIL {error}")
        return 1

    for line in format_report(report):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
