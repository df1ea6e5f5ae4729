"""Typical gain of the extracted preamplifier from a signoff run, against the sizing module's prediction."""
import argparse
import csv
import json
import math
import sys
from pathlib import Path

from gilvar import sizing

ROW = "preamp_gain"
CORNER = "typical"
VCMS = (0.95, 1.10)
TOLERANCE_DB = 1.0


class ReportError(Exception):
    pass


def where(vcm):
    return f"{CORNER} vcm={vcm:g}"


def measured(folder, vcms=VCMS):
    """{vcm: dB} of the gain row at the typical corner, read from the run's report.json and spec/values.csv."""
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: not a report ({error})") from None
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list) or not any(isinstance(item, dict) and item.get("name") == ROW for item in items):
        raise ReportError(f"{path}: no spec section with the row {ROW}")

    # per-corner values
    table = folder / "spec" / "values.csv"
    try:
        with open(table, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{table}: not read ({error})") from None
    figures = {}
    for vcm in vcms:
        found = [row for row in rows if row.get("row") == ROW and row.get("where") == where(vcm)]
        if len(found) != 1:
            raise ReportError(f"{table}: {len(found)} figures of {ROW} at {where(vcm)}, needs one")
        try:
            value = float(found[0].get("value"))
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value) or found[0].get("unit") != "dB":
            raise ReportError(f"{table}: {ROW} at {where(vcm)} is {found[0].get('value')!r} "
                              f"{found[0].get('unit')!r}, not a number of dB")
        figures[vcm] = value
    return figures


def compare(figures, predictions, tolerance=TOLERANCE_DB):
    """(ok, lines): each measured gain within the tolerance of its prediction."""
    ok, lines = True, []
    for vcm, value in figures.items():
        predicted = predictions[vcm]
        difference = value - predicted
        inside = abs(difference) <= tolerance
        ok = ok and inside
        lines.append(f"{where(vcm)}: {value:.2f} dB extracted, {predicted:.2f} dB predicted, "
                     f"{difference:+.2f} dB ({'within' if inside else 'outside'} {tolerance:g} dB)")
    return ok, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.prediction")
    parser.add_argument("run", help="the folder of a signoff run on signoff/preamp.toml")
    arguments = parser.parse_args(argv)
    try:
        figures = measured(arguments.run)
        predictions = {vcm: sizing.predict(CORNER, vcm) for vcm in figures}
    except (ReportError, sizing.SimulationError, ValueError) as error:
        print(f"prediction: FAIL {error}")
        return 1
    ok, lines = compare(figures, predictions)
    for line in lines:
        print(f"  {line}")
    print(f"prediction: {'PASS' if ok else 'FAIL'} typical gain against gilvar.sizing")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
