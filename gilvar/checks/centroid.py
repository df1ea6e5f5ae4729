import argparse
import os
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from gilvar import tech, units

GDS_HEADER = b"\x00\x06\x00\x02"  # HEADER record, two-byte integer
COLLECTOR_REACH_NM = 1000  # EmWind edge to collector contact, 600 nm in npn13G2


class CentroidError(Exception):
    pass


@dataclass
class Statement:
    name: str
    sides: dict  # side letter -> net name
    pattern: str  # rows top first, separated by "/"
    kind: str = "npn"


@dataclass
class Unit:
    x_nm: Fraction
    y_nm: Fraction
    probes: list  # (metal name, DPoint in um) on the unit's own terminal metal


@dataclass
class StatementResult:
    name: str
    ok: bool
    centroids_um: dict = field(default_factory=dict)  # side letter -> (x, y)
    offset_nm: tuple = None  # (dx, dy), second side minus first
    worst_nm: float = None
    rows: list = field(default_factory=list)
    messages: list = field(default_factory=list)


@dataclass
class Report:
    ok: bool
    worst_nm: float
    statements: list
    messages: list


# READING

def read_layout(gds_path, cell=None):
    if not os.path.isfile(gds_path):
        raise CentroidError(f"{gds_path}: no such file")
    with open(gds_path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CentroidError(f"{gds_path}: not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise CentroidError(f"{gds_path}: unreadable ({error})") from error

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise CentroidError(f"{gds_path}: needs one top cell, found {names}")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise CentroidError(f"{gds_path}: no cell named {cell}")
    return layout, top


def read_labels(layout, top):
    """Top-cell labels as (text, metal name, DPoint in um)."""
    labels = []
    for metal, (number, _) in tech.METALS.items():
        index = layout.find_layer(number, tech.LABEL_DATATYPE)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                labels.append((text.string, metal, db.DPoint(text.x, text.y)))
    return labels


def layer_index(layout, layer):
    index = layout.find_layer(*layer)
    return layout.layer(*layer) if index is None else index


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layer_index(layout, layer)))


def interior_point(polygon, dbu):
    """A point strictly inside the polygon, in um."""
    pieces = polygon.decompose_trapezoids()
    largest = max(pieces, key=lambda piece: piece.area())
    points = list(largest.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


def box_gap(first, second):
    gap_x = max(0, second.left - first.right, first.left - second.right)
    gap_y = max(0, second.bottom - first.top, first.bottom - second.top)
    return max(gap_x, gap_y)


# UNIT FINDERS

def find_npn_units(layout, top):
    """One unit per EmWind polygon, probed on the Metal1 over its collector contact.

    The collector contact is told from the base contact by the n+ Activ under it
    (Activ outside pSD). The base contact of npn13G2 sits on the base poly with
    no Activ under it, so this holds however the cell is rotated or mirrored.
    """
    dbu = layout.dbu
    dbu_nm = Fraction(str(dbu)) * units.NM_PER_UM
    reach = COLLECTOR_REACH_NM / float(dbu_nm)

    emitters = list(region(layout, top, tech.EMWIND).each())
    n_active = region(layout, top, tech.ACTIV) - region(layout, top, tech.PSD)
    contacts = [polygon for polygon in region(layout, top, tech.CONT).overlapping(n_active).each()]
    metal1 = region(layout, top, tech.METAL1)

    found = []
    for emitter in emitters:
        box = emitter.bbox()
        unit = Unit(Fraction(box.left + box.right, 2) * dbu_nm,
                    Fraction(box.bottom + box.top, 2) * dbu_nm, [])
        for contact in contacts:
            if box_gap(box, contact.bbox()) > reach:
                continue
            for covered in (db.Region(contact) & metal1).each():
                unit.probes.append(("Metal1", interior_point(covered, dbu)))
        found.append(unit)
    return found


UNIT_FINDERS = {"npn": find_npn_units}


# CONNECTIVITY

class Nets:
    def __init__(self, layout, top):
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name, layer in tech.STACK:
            self.layers[name] = self.netlist.make_layer(layer_index(layout, layer), name)
        previous = None
        for name, _ in tech.STACK:
            self.netlist.connect(self.layers[name])
            if previous is not None:
                self.netlist.connect(self.layers[previous], self.layers[name])
            previous = name
        self.netlist.extract_netlist()

    def net_id(self, metal, point):
        net = self.netlist.probe_net(self.layers[metal], point)
        return None if net is None else (net.circuit().name, net.cluster_id)


# CHECK

def to_um(value_nm):
    return float(value_nm) / units.NM_PER_UM


def place(unit):
    return f"({to_um(unit.x_nm):.3f}, {to_um(unit.y_nm):.3f}) um"


def spell_rows(members, tolerance_nm):
    """members: (unit, letter). Rows top first, each read left to right."""
    rows = []
    for unit, letter in sorted(members, key=lambda member: -member[0].y_nm):
        if rows and abs(rows[-1][0] - unit.y_nm) <= tolerance_nm:
            rows[-1][1].append((unit.x_nm, letter))
        else:
            rows.append((unit.y_nm, [(unit.x_nm, letter)]))
    return ["".join(letter for _, letter in sorted(row)) for _, row in rows]


def validate(statements):
    checked = []
    stated_nets = {}
    for statement in statements:
        if isinstance(statement, dict):
            statement = Statement(**statement)
        if statement.kind not in UNIT_FINDERS:
            raise CentroidError(f"{statement.name}: unknown unit kind {statement.kind}")
        if len(statement.sides) != 2:
            raise CentroidError(f"{statement.name}: needs two sides, has {len(statement.sides)}")
        letters = set(statement.sides)
        rows = statement.pattern.split("/")
        if any(not row for row in rows) or not set("".join(rows)) <= letters:
            raise CentroidError(f"{statement.name}: pattern {statement.pattern!r} does not fit sides {sorted(letters)}")
        for letter, net in statement.sides.items():
            if net in stated_nets:
                raise CentroidError(f"net {net} is stated twice ({stated_nets[net]} and {statement.name} {letter})")
            stated_nets[net] = f"{statement.name} {letter}"
        checked.append(statement)
    if not checked:
        raise CentroidError("no statements")
    if len({statement.name for statement in checked}) != len(checked):
        raise CentroidError("statement names repeat")
    return checked


def check(gds_path, statements, cell=None, tolerance_nm=units.GRID_NM):
    statements = validate(statements)
    tolerance = Fraction(str(tolerance_nm))
    layout, top = read_layout(gds_path, cell)

    # labels and nets
    labels = read_labels(layout, top)
    layout.flatten(top.cell_index(), -1, True)
    nets = Nets(layout, top)
    names_on, pieces = {}, {}
    for text, metal, point in labels:
        net = nets.net_id(metal, point)
        if net is not None:
            names_on.setdefault(net, set()).add(text)
            pieces.setdefault(text, set()).add(net)

    messages = []
    results = {statement.name: StatementResult(statement.name, True) for statement in statements}
    owner = {net: (statement, letter) for statement in statements for letter, net in statement.sides.items()}
    labelled = set().union(*names_on.values()) if names_on else set()
    for statement in statements:
        for letter, net in statement.sides.items():
            if net not in labelled:
                results[statement.name].messages.append(f"net {net} (side {letter}) has no label on a metal shape in {top.name}")
            elif len(pieces[net]) > 1:
                # Two labels of one name would join an open net by name alone.
                results[statement.name].messages.append(f"net {net} (side {letter}) is labelled on {len(pieces[net])} "
                                                        "unconnected pieces of metal")

    # units and their stated nets
    members = {statement.name: [] for statement in statements}
    for kind in sorted({statement.kind for statement in statements}):
        found = UNIT_FINDERS[kind](layout, top)
        if not found:
            messages.append(f"no {kind} units (EmWind {tech.EMWIND[0]}/{tech.EMWIND[1]}) in {top.name}")
        kind_nets = {net for net, (statement, _) in owner.items() if statement.kind == kind}
        for unit in found:
            reached = set()
            for metal, point in unit.probes:
                reached |= names_on.get(nets.net_id(metal, point), set())
            reached &= kind_nets
            if len(reached) == 1:
                statement, letter = owner[reached.pop()]
                members[statement.name].append((unit, letter))
            elif not reached:
                detail = (f"no Metal1 on a collector contact within {COLLECTOR_REACH_NM} nm of its EmWind"
                          if not unit.probes else "collector reaches none of the stated nets")
                messages.append(f"{kind} unit at {place(unit)}: {detail}")
            else:
                text = f"{kind} unit at {place(unit)}: collector reaches {', '.join(sorted(reached))}"
                for statement in {owner[net][0].name for net in reached}:
                    results[statement].messages.append(text)

    # centroids and rows
    for statement in statements:
        result = results[statement.name]
        centroids = {}
        for letter, net in statement.sides.items():
            side = [unit for unit, member_letter in members[statement.name] if member_letter == letter]
            if not side:
                result.messages.append(f"side {letter} ({net}) has no units")
                continue
            centroids[letter] = (sum(unit.x_nm for unit in side) / len(side),
                                 sum(unit.y_nm for unit in side) / len(side))
            result.centroids_um[letter] = tuple(to_um(value) for value in centroids[letter])

        if len(centroids) == 2:
            first, second = (centroids[letter] for letter in statement.sides)
            dx, dy = second[0] - first[0], second[1] - first[1]
            result.offset_nm = (float(dx), float(dy))
            result.worst_nm = float(max(abs(dx), abs(dy)))
            if abs(dx) > tolerance or abs(dy) > tolerance:
                result.messages.append(f"centroids apart by dx {float(dx):.1f} dy {float(dy):.1f} nm, "
                                       f"limit {float(tolerance):g} nm")

        result.rows = spell_rows(members[statement.name], tolerance)
        stated_rows = statement.pattern.split("/")
        if result.rows != stated_rows:
            result.messages.append(f"rows read {'/'.join(result.rows) or 'nothing'}, stated {statement.pattern}")
        result.ok = not result.messages

    ordered = [results[statement.name] for statement in statements]
    worsts = [result.worst_nm for result in ordered]
    worst = None if None in worsts else max(worsts)
    ok = not messages and all(result.ok for result in ordered)
    return Report(ok, worst, ordered, messages)


# COMMAND LINE

def parse_pair(text):
    """NAME:A=CA,B=CB:ABBA/BAAB"""
    try:
        name, sides_text, pattern = text.split(":")
        sides = dict(item.split("=") for item in sides_text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"pair {text!r} is not NAME:A=NET,B=NET:PATTERN") from None
    return Statement(name, sides, pattern)


def format_result(result):
    state = "ok  " if result.ok else "FAIL"
    centroids = "  ".join(f"{letter} ({x:.4f}, {y:.4f}) um" for letter, (x, y) in result.centroids_um.items())
    offset = "offset n/a" if result.offset_nm is None else \
        f"offset dx {result.offset_nm[0]:.1f} dy {result.offset_nm[1]:.1f} nm"
    line = f"{result.name}: {state} rows {'/'.join(result.rows) or '-'}  {centroids}  {offset}"
    return "\n".join([line] + [f"  {message}" for message in result.messages])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.checks.centroid")
    parser.add_argument("gds")
    parser.add_argument("--pair", action="append", type=parse_pair, required=True, metavar="NAME:A=NET,B=NET:PATTERN")
    parser.add_argument("--kind", default="npn", choices=sorted(UNIT_FINDERS))
    parser.add_argument("--cell")
    parser.add_argument("--tolerance-nm", type=float, default=units.GRID_NM)
    arguments = parser.parse_args(argv)
    for statement in arguments.pair:
        statement.kind = arguments.kind

    try:
        report = check(arguments.gds, arguments.pair, arguments.cell, arguments.tolerance_nm)
    except CentroidError as error:
        print(f"centroid: FAIL {error}")
        return 1

    for result in report.statements:
        print(format_result(result))
    for message in report.messages:
        print(f"  {message}")
    worst = "n/a" if report.worst_nm is None else f"{report.worst_nm:.1f} nm"
    print(f"centroid: {'PASS' if report.ok else 'FAIL'} {len(report.statements)} statements, worst offset {worst}")
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())
