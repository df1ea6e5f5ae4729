import argparse
import shutil
import sys
from pathlib import Path

import klayout.db as db

from gilvar import cases, lef, library, tech

VIEWS = {"cells": ".spice", "lef": ".lef"}


def build(out, names=None, primitives=None):
    """GDS, SPICE and LEF of every primitive (the library's by default) into out/gds, out/cells and out/lef."""
    out = Path(out)
    for folder in ("gds", "cells", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    failed = []
    blocks = library.BLOCKS if primitives is None else []
    for item in (library.PRIMITIVES if primitives is None else primitives) + blocks:
        if names and item.name not in names:
            continue
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = tech.TECHNOLOGY
        try:
            cell = item.draw(layout)
        except (RuntimeError, ValueError) as problem:
            print(f"build {item.name}: FAIL {problem}")
            failed.append(item.name)
            continue
        # Without KLayout's PCell context the GDS holds one top cell, as other tools expect.
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(str(out / "gds" / f"{item.name}.gds"), options)
        (out / "cells" / f"{item.name}.spice").write_text(item.spice())
        # Of the blocks only the comparator is handed over, so only it gets an abstract.
        if item not in blocks or item.name == "comparator":
            (out / "lef" / f"{item.name}.lef").write_text(lef.write(cell, item.ports))
        print(f"built {item.name}: {cell.bbox().width() / 1000:g} x {cell.bbox().height() / 1000:g} um")
    return failed


def views(out):
    """Copy the built SPICE and LEF views to the committed folders."""
    for folder, suffix in VIEWS.items():
        for path in sorted((Path(out) / folder).glob(f"*{suffix}")):
            shutil.copyfile(path, Path(folder) / path.name)
            print(f"{folder}/{path.name}")


def check(out, primitives=None):
    """The own layout checks on every built GDS."""
    from gilvar.checks import centroid, latchup, rings, routes, wide_metal
    failed = 0
    for primitive in library.PRIMITIVES + library.BLOCKS if primitives is None else primitives:
        gds = Path(out) / "gds" / f"{primitive.name}.gds"
        if not gds.exists():
            print(f"own checks {primitive.name}: FAIL no {gds}")
            failed += 1
            continue
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = tech.TECHNOLOGY
        shift = primitive.drawn(layout)[1]
        runs = [("centroid", centroid, centroid.CentroidError, library.centroid_statements(primitive, shift)),
                ("rings", rings, rings.RingsError, library.ring_statements(primitive, shift)),
                ("routes", routes, routes.RoutesError, library.route_statements(primitive, shift))]
        for title, module, error, statements in runs:
            if not statements:
                continue
            try:
                report = module.check(gds, statements, cell=primitive.name)
            except error as problem:
                print(f"{title} {primitive.name}: FAIL {problem}")
                failed += 1
                continue
            module.print_report(report, f"{title} {primitive.name}")
            failed += not report.ok

        # WIDE METAL
        try:
            report = wide_metal.check(gds, cell=primitive.name)
        except wide_metal.WideMetalError as problem:
            print(f"wide_metal {primitive.name}: FAIL {problem}")
            failed += 1
        else:
            wide_metal.print_report(report, f"wide_metal {primitive.name}")
            failed += not report.ok

        # LATCHUP
        try:
            report = latchup.check(gds, cell=primitive.name)
        except latchup.LatchupError as problem:
            print(f"latchup {primitive.name}: FAIL {problem}")
            failed += 1
            continue
        worst = "none (no N+ in the p-well)" if report.worst_um is None else f"{report.worst_um:.3f} um"
        for message in report.messages if not report.ok else []:
            print(f"  {message}")
        print(f"latchup {primitive.name}: {'PASS' if report.ok else 'FAIL'}, worst N+ to tie {worst}")
        failed += not report.ok

    print(f"own checks: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar")
    parser.add_argument("command", choices=["build", "views", "check"])
    parser.add_argument("--out", default="build")
    parser.add_argument("--cases", help="a folder of committed cases, whose clean ones replace the library")
    parser.add_argument("names", nargs="*")
    args = parser.parse_intermixed_args(argv)
    primitives = cases.clean(args.cases) if args.cases else None
    if args.command == "build":
        return 1 if build(args.out, args.names, primitives) else 0
    if args.command == "views":
        views(args.out)
        return 0
    return check(args.out, primitives)


if __name__ == "__main__":
    sys.exit(main())
