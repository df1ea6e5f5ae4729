"""Decisions of a comparator run against the signs of its inputs: the wrong ones and the smallest margin.

    python -m gilvar.ripple WAVES --vdd V --signs +-+- --clock 'v(clk)' --outputs 'v(outp)' 'v(outn)'

prints wrong_decisions (a cycle whose outputs are not one high and one low on its sign's side counts as wrong)
and margin_v, the least over the cycles of OUTP - OUTN at the end of the cycle's high phase, taken with the
cycle's sign, so that it is negative where a decision is wrong.
"""
import argparse
import sys

from gilvar import measure


def margins(data, *, vdd, signs, clock, outputs):
    """(decisions, margin a cycle in V): OUTP - OUTN at the end of each high phase, times +1 or -1 by its sign."""
    signs = measure.parse_signs(signs)
    found = measure.decisions(data, vdd=vdd, count=len(signs), clock=clock, outputs=outputs)
    differences = measure.end_differences(data, vdd=vdd, count=len(signs), clock=clock, outputs=outputs)
    found_margins = [measure.SIGNS[sign] * difference for sign, difference in zip(signs, differences)]
    return found, found_margins


def report(data, *, vdd, signs, clock, outputs):
    """(wrong decisions, smallest margin in V)."""
    found, found_margins = margins(data, vdd=vdd, signs=signs, clock=clock, outputs=outputs)
    inputs = [measure.SIGNS[sign] for sign in measure.parse_signs(signs)]
    return len(measure.wrong_cycles(inputs, found)), min(found_margins)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.ripple")
    parser.add_argument("file", help="wrdata output, written after wr_singlescale and wr_vecnames")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--signs", required=True, help="one '+' or '-' a cycle; '+' where OUTP must end high")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--outputs", nargs=2, required=True, metavar=("OUTP", "OUTN"))
    arguments = parser.parse_args(measure.joined_signs(argv))
    try:
        data = measure.read_wrdata(arguments.file)
        wrong, margin = report(data, vdd=arguments.vdd, signs=arguments.signs, clock=arguments.clock,
                               outputs=arguments.outputs)
    except measure.MeasureError as error:
        print(f"ripple: FAIL {error}")
        return 1
    print(f"wrong_decisions = {wrong}")
    print(f"margin_v = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
