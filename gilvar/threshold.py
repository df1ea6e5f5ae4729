"""The comparator's own threshold at a corner, and its power with the input held at it and to either side."""
import argparse
import os
import shutil
import sys
from pathlib import Path

from gilvar import measure, spice

DECK = Path(__file__).resolve().parent.parent / "benches" / "threshold.sp"
PERIOD = 2e-9
FIRST_RISE = 1e-9  # the deck's CLK
EDGE = 30e-12
LARGE = 20e-3  # V, the decision that opens every run
SPAN = 12e-3  # V, the search brackets -SPAN to +SPAN
STEPS = 9  # halvings, 47 uV at the end
AROUND = 0.2e-3  # V, the held inputs to either side of the threshold
HELD = 10  # decisions at each held input


# STIMULUS

def stimulus(inputs):
    """(PWL corners of INP - INN, stop time): the first input from time 0, each next from the CLK fall before it.

    The run ends one edge after the reset phase of the last cycle, so that power can be counted over whole periods.
    """
    if not inputs:
        raise measure.MeasureError("no inputs, so no cycle to run")
    corners = [(0.0, inputs[0])]
    for index in range(1, len(inputs)):
        switch = FIRST_RISE + (index - 1) * PERIOD + PERIOD / 2
        corners += [(switch, inputs[index - 1]), (switch + EDGE, inputs[index])]
    return corners, FIRST_RISE + len(inputs) * PERIOD + EDGE


def deck(header, netlist, inputs):
    corners, stop = stimulus(inputs)
    half = lambda sign: " ".join(f"{time:.6g} {sign * value / 2:+.8f}" for time, value in corners)
    text = DECK.read_text()
    for token, value in (("HEADER", header), ("NETLIST", netlist), ("PWL(PLUS)", f"PWL({half(1)})"),
                         ("PWL(MINUS)", f"PWL({half(-1)})"), ("STOP", f"{stop:.6g}")):
        if text.count(token) != 1:
            raise measure.MeasureError(f"{DECK} holds {token} {text.count(token)} times, not once")
        text = text.replace(token, str(value))
    return text


# DECISIONS

def signed_decisions(data, *, vdd, count):
    """'+' or '-' by the sign of OUTP - OUTN at the end of each of the first count clock windows."""
    differences = measure.end_differences(data, vdd=vdd, count=count, clock="v(clk)", outputs=("v(outp)", "v(outn)"))
    if 0 in differences:
        raise measure.MeasureError(f"cycle {differences.index(0) + 1}: OUTP and OUTN are equal at the CLK fall")
    return ["+" if difference > 0 else "-" for difference in differences]


def decide(simulate, previous, value):
    """The decision at value after a large decision of sign previous."""
    opening = measure.SIGNS[previous] * LARGE
    first, second = simulate(f"search_{previous}", [opening, value])
    if first != previous:
        raise measure.MeasureError(f"the opening decision at {opening * 1e3:+.1f} mV came out {first}")
    return second


def search(decide_at, previous, low=-SPAN, high=SPAN, steps=STEPS):
    """Input at which the decision after one of sign previous turns from - to +, the middle of the last bracket."""
    for value, wanted in ((low, "-"), (high, "+")):
        found = decide_at(previous, value)
        if found != wanted:
            raise measure.MeasureError(f"after a {previous} decision {value * 1e3:+.3f} mV is decided {found}, so the"
                                       f" threshold is not within {low * 1e3:+.3f} mV to {high * 1e3:+.3f} mV")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide_at(previous, middle) == "+":
            high = middle
        else:
            low = middle
    return (low + high) / 2


# POWER

def held_inputs(threshold):
    """{name: inputs} of the held runs: a large decision of the other side, then HELD decisions at one level."""
    runs = {}
    for name, offset in (("below", -AROUND), ("at", 0.0), ("above", AROUND)):
        opening = -LARGE if offset > 0 else LARGE
        runs[name] = [opening] + [threshold + offset] * HELD
    return runs


def held_power(data, *, vdd):
    """uW over the HELD cycles after the opening one, counted as the power bench counts it."""
    times = data.get("time")
    if times is None:
        raise measure.MeasureError("no time column")
    windows = measure.clock_windows(times, measure.column(data, "v(clk)"), vdd / 2, 1 + HELD, "v(clk)")
    return measure.power(data, vdd=vdd, period=PERIOD, start=windows[1][0], count=HELD, supply="i(vdd)",
                         clock_source="i(vclk)")


def worst(powers):
    """(name, uW) of the highest power."""
    if not powers:
        raise measure.MeasureError("no held run to take the worst of")
    name = max(powers, key=lambda key: powers[key])
    return name, powers[name]


# RUNS

class Simulator:
    """Runs the deck in one folder a run, one ngspice thread, and reads back the waves."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.count = 0

    def waves(self, name, inputs):
        self.count += 1
        folder = self.folder / f"{self.count:03d}_{name}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        try:
            spice.batch(deck(self.header, self.netlist, inputs), folder, "run.sp")
        except spice.SimulationError as error:
            raise measure.MeasureError(str(error)) from None
        return measure.read_wrdata(folder / "waves.txt")

    def __call__(self, name, inputs):
        return signed_decisions(self.waves(name, inputs), vdd=self.vdd, count=len(inputs))


def run(simulator):
    """The printed figures, in mV and uW."""
    decide_at = lambda previous, value: decide(simulator, previous, value)
    after = {sign: search(decide_at, sign) for sign in "+-"}
    threshold = (after["+"] + after["-"]) / 2
    powers = {}
    for name, inputs in held_inputs(threshold).items():
        data = simulator.waves(f"held_{name}", inputs)
        opening = signed_decisions(data, vdd=simulator.vdd, count=1)[0]
        if opening != ("+" if inputs[0] > 0 else "-"):
            raise measure.MeasureError(f"held run {name}: the opening decision at {inputs[0] * 1e3:+.1f} mV came out"
                                       f" {opening}")
        powers[name] = held_power(data, vdd=simulator.vdd)
    _, highest = worst(powers)
    return {"threshold_mv": threshold * 1e3, "threshold_after_plus_mv": after["+"] * 1e3,
            "threshold_after_minus_mv": after["-"] * 1e3, "power_below_uw": powers["below"],
            "power_at_uw": powers["at"], "power_above_uw": powers["above"], "power_uw": highest}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.threshold")
    parser.add_argument("--header", required=True, help="models, temperature, vdd and vcm, as .lib and .param lines")
    parser.add_argument("--netlist", required=True, help="the netlist that holds the comparator subcircuit")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--folder", required=True, help="one run folder a simulation is made under it")
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.header, arguments.netlist):
            if not Path(path).is_file():
                raise measure.MeasureError(f"no file {path}")
        if not arguments.vdd > 0:
            raise measure.MeasureError(f"vdd {arguments.vdd} must be positive")
        figures = run(Simulator(arguments.folder, os.path.abspath(arguments.header),
                                os.path.abspath(arguments.netlist), arguments.vdd))
    except measure.MeasureError as error:
        print(f"threshold: FAIL {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
