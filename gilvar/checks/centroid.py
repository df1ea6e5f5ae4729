import argparse
import math
import sys
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from gilvar import tech, units
from gilvar.checks import gds

COLLECTOR_REACH_NM = 1000  # EmWind edge to collector contact, 600 nm in npn13G2
DUMMY = "D"  # pattern letter of a unit on the dummy net
BODIES = ("conduct", "open")  # what a resistor body does in the extraction, rppd only


class CentroidError(Exception):
    pass


@dataclass
class Statement:
    name: str
    sides: dict  # side letter -> net name
    pattern: str  # rows top first, separated by "/"
    kind: str = "npn"
    dummy: str = None  # net of the dummy units
    pitch_nm: int = None  # unit to unit in every row
    row_pitch_nm: int = None  # row to row, where the pattern has more than one
    gates: dict = None  # side letter -> net its gates must reach, mos only
    box_nm: list = None  # [left, bottom, right, top], the statement takes the units whose active area is centred in it
    probes: dict = None  # net name -> {"layer": conductor name, "point_nm": [x, y]}, for nets found by place
    bodies: str = "conduct"  # "open" reads each resistor body at its two ends, rppd only
    columns_nm: list = None  # each row's unit centres from its first unit's, where they stand at no single pitch
    fingers: int = None  # fingers of one unit, where units share diffusion, mos only


@dataclass
class Unit:
    x_nm: Fraction
    y_nm: Fraction
    probes: list  # (conductor name, DPoint in um) on the terminal that decides the side
    gate_probes: list = field(default_factory=list)  # (conductor name, DPoint in um) on each gate, mos only
    active_nm: tuple = None  # (x, y) centre of its active area where that is not the unit's place
    ends: list = field(default_factory=list)  # (conductor name, DPoint in um) on each head of its body, rppd only
    island: int = None  # the Activ region it lies on, mos only: one finger a unit until fingers are joined


@dataclass
class StatementResult:
    name: str
    ok: bool
    centroids_um: dict = field(default_factory=dict)  # side letter -> (x, y)
    offset_nm: tuple = None  # (dx, dy), second side minus first
    worst_nm: float = None
    off_pitch_nm: float = None  # farthest unit from its row's pitch and line, or row from the row pitch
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
    return gds.read_layout(gds_path, cell, CentroidError)


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(gds.layer_index(layout, layer)))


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
                unit.probes.append(("Metal1", gds.interior_point(covered, dbu)))
        found.append(unit)
    return found


def find_mos_units(layout, top):
    """One unit per gate finger (GatPoly over Activ), probed on the source and drain diffusion beside it and on
    its gate, and told its Activ region.

    Fingers are joined into units once each has its side (join_fingers).
    """
    dbu = layout.dbu
    dbu_nm = Fraction(str(dbu)) * units.NM_PER_UM
    poly = region(layout, top, tech.GATPOLY)
    active = region(layout, top, tech.ACTIV).merged()
    gates = active & poly
    diffusion = active - poly

    found = []
    for island_number, island in enumerate(active.each()):
        own = db.Region(island)
        beside = diffusion & own
        for finger in (gates & own).each():
            box = finger.bbox()
            x, y = Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)
            probes = [("Diffusion", gds.interior_point(piece, dbu)) for piece in beside.interacting(db.Region(finger)).each()]
            found.append(Unit(x * dbu_nm, y * dbu_nm, probes, [("GatPoly", gds.interior_point(finger, dbu))],
                              (x * dbu_nm, y * dbu_nm), island=island_number))
    return found


def join_fingers(members, fingers, window_nm):
    """Fingers of one letter side by side on one Activ region joined into units, fingers at a time where that is
    stated and all of them otherwise; (units, messages). A unit sits at the mean of its fingers."""
    joined, messages = [], []
    for row in group_rows(members, window_nm):
        runs = []
        for unit, letter in row:
            if runs and runs[-1][1] == letter and runs[-1][0][-1].island == unit.island:
                runs[-1][0].append(unit)
            else:
                runs.append(([unit], letter))
        for run, letter in runs:
            size = fingers or len(run)
            if len(run) % size:
                messages.append(f"{len(run)} fingers of {letter} side by side at {place(run[0])}, "
                                f"not a whole number of units of {size}")
                continue
            for start in range(0, len(run), size):
                part = run[start:start + size]
                x = sum(unit.x_nm for unit in part) / len(part)
                y = sum(unit.y_nm for unit in part) / len(part)
                unit = Unit(x, y, [probe for unit in part for probe in unit.probes],
                            [probe for unit in part for probe in unit.gate_probes], (x, y), island=part[0].island)
                unit.parts = part
                joined.append((unit, letter))
    return joined, messages


def find_rppd_units(layout, top):
    """One unit per PolyRes body under SalBlock, probed on the body itself and on each head, the GatPoly that
    touches the body.

    Bodies under nSD are rhigh and are left out.
    """
    dbu = layout.dbu
    dbu_nm = Fraction(str(dbu)) * units.NM_PER_UM
    resistor = region(layout, top, tech.POLYRES)
    bodies = resistor.merged().inside(region(layout, top, tech.SALBLOCK))
    bodies = bodies.not_overlapping(region(layout, top, tech.NSD))
    heads = (region(layout, top, tech.GATPOLY) - resistor).merged()

    found = []
    for body in bodies.each():
        box = body.bbox()
        ends = [("Poly", gds.interior_point(head, dbu)) for head in heads.interacting(db.Region(body)).each()]
        found.append(Unit(Fraction(box.left + box.right, 2) * dbu_nm, Fraction(box.bottom + box.top, 2) * dbu_nm,
                          [("Poly", gds.interior_point(body, dbu))], ends=ends))
    return found


# CONNECTIVITY

def npn_conductors(nets):
    return []


def mos_conductors(nets):
    poly = nets.drawn(tech.GATPOLY, "GatPoly")
    nets.derive("Diffusion", nets.drawn(tech.ACTIV) - poly)
    nets.drawn(tech.CONT, "Cont")
    return [("Diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1")]


def rppd_conductors(nets):
    # The resistor body conducts here, so every segment of a series chain carries the chain's net.
    nets.derive("Poly", nets.drawn(tech.GATPOLY) | nets.drawn(tech.POLYRES))
    nets.drawn(tech.CONT, "Cont")
    return [("Poly", "Cont"), ("Cont", "Metal1")]


def rppd_open_conductors(nets):
    # Only the heads conduct here, so each end of a body keeps the net of what it is wired to.
    nets.derive("Poly", nets.drawn(tech.GATPOLY) - nets.drawn(tech.POLYRES))
    nets.drawn(tech.CONT, "Cont")
    return [("Poly", "Cont"), ("Cont", "Metal1")]


class Nets:
    def __init__(self, layout, top, conductors):
        self.layout = layout
        self.dbu = layout.dbu
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name, layer in tech.STACK:
            self.drawn(layer, name)
        joins = [(lower, upper) for (lower, _), (upper, _) in zip(tech.STACK, tech.STACK[1:])]
        joins += conductors(self)

        for layer in self.layers.values():
            self.netlist.connect(layer)
        for lower, upper in joins:
            self.netlist.connect(self.layers[lower], self.layers[upper])
        self.netlist.extract_netlist()

    def drawn(self, layer, name=None):
        shapes = self.netlist.make_layer(gds.layer_index(self.layout, layer), name)
        if name is not None:
            self.layers[name] = shapes
        return shapes

    def derive(self, name, shapes):
        self.netlist.register(shapes, name)
        self.layers[name] = shapes

    def net_id(self, conductor, point):
        net = self.netlist.probe_net(self.layers[conductor], point)
        return None if net is None else (net.circuit().name, net.cluster_id)

    def covers(self, conductor, point):
        """Whether the point in um lies on a shape of the conductor, edges included.

        probe_net also finds a shape one database unit away, too far for a stated probe.
        """
        return any(polygon.bbox().to_dtype(self.dbu).contains(point) and polygon.to_dtype(self.dbu).inside(point)
                   for polygon in self.layers[conductor].each())


# UNIT KINDS

@dataclass(frozen=True)
class Kind:
    find: object  # (layout, top) -> units
    conductors: object  # adds the conductors under Metal1, returns their joins
    marker: str  # what a unit is found by, for messages
    terminal: str  # what decides the side, for messages
    unprobed: str = ""  # why a unit has no probe, for messages
    layers: tuple = ()  # its conductors under Metal1, by name
    open_conductors: object = None  # the same with its bodies open, for kinds that have resistor bodies


KINDS = {
    "npn": Kind(find_npn_units, npn_conductors, f"EmWind {tech.EMWIND[0]}/{tech.EMWIND[1]}", "collector",
                f"no Metal1 on a collector contact within {COLLECTOR_REACH_NM} nm of its EmWind"),
    "mos": Kind(find_mos_units, mos_conductors,
                f"GatPoly {tech.GATPOLY[0]}/{tech.GATPOLY[1]} over Activ {tech.ACTIV[0]}/{tech.ACTIV[1]}",
                "diffusion", "no source or drain diffusion beside its gates",
                layers=("Diffusion", "GatPoly", "Cont")),
    "rppd": Kind(find_rppd_units, rppd_conductors,
                 f"PolyRes {tech.POLYRES[0]}/{tech.POLYRES[1]} under SalBlock {tech.SALBLOCK[0]}/{tech.SALBLOCK[1]}",
                 "body", layers=("Poly", "Cont"), open_conductors=rppd_open_conductors),
}


# CHECK

def to_um(value_nm):
    return float(value_nm) / units.NM_PER_UM


def place(unit):
    return f"({to_um(unit.x_nm):.3f}, {to_um(unit.y_nm):.3f}) um"


def row_window(statement):
    """How far below a row's top unit a unit still belongs to the row: half the smaller pitch, or anywhere in a
    single row whose units stand at stated columns."""
    several = "/" in statement.pattern
    if statement.columns_nm is not None:
        return Fraction(statement.row_pitch_nm, 2) if several else Fraction(10 ** 12)
    return Fraction(min(statement.pitch_nm, statement.row_pitch_nm) if several else statement.pitch_nm, 2)


def group_rows(members, window_nm):
    """members: (unit, letter). Rows top first, each left to right, a row taking the units within window_nm of its top unit."""
    rows = []
    for unit, letter in sorted(members, key=lambda member: -member[0].y_nm):
        if rows and rows[-1][0][0].y_nm - unit.y_nm <= window_nm:
            rows[-1].append((unit, letter))
        else:
            rows.append([(unit, letter)])
    return [sorted(row, key=lambda member: member[0].x_nm) for row in rows]


def whole_nm(value):
    return isinstance(value, int) and not isinstance(value, bool) and value > 0


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def within(box_nm, unit):
    left, bottom, right, top = box_nm
    x, y = unit.active_nm or (unit.x_nm, unit.y_nm)
    return left <= x <= right and bottom <= y <= top


def row_lines(rows):
    """The line of each row: the y that most of its units share, the leftmost unit's on a tie."""
    return [Counter(unit.y_nm for unit, _ in row).most_common(1)[0][0] for row in rows]


def off_row_pitch(rows, row_pitch_nm):
    """(row, line, d) of every row whose line is not the top row's line less its row count in row pitches."""
    lines = row_lines(rows)
    return [(number, line, line - (lines[0] - (number - 1) * row_pitch_nm))
            for number, line in enumerate(lines, 1) if line != lines[0] - (number - 1) * row_pitch_nm]


def reading_order(rows):
    """(name, row, column, unit, letter) of every unit.

    Units are named by letter and count in reading order, as the primitives name
    their devices.
    """
    counts = {}
    for row_number, row in enumerate(rows, 1):
        for column, (unit, letter) in enumerate(row, 1):
            counts[letter] = counts.get(letter, 0) + 1
            yield f"{letter}{counts[letter]}", row_number, column, unit, letter


def stated_offsets(rows, pitch_nm, columns_nm=None):
    """Each row's unit centres from its first unit's, from the columns where they are stated and at the pitch
    otherwise; None for a row whose stated columns count other than its units."""
    if columns_nm is None:
        return [[column * pitch_nm for column in range(len(row))] for row in rows]
    return [[Fraction(str(value)) for value in columns_nm[number]]
            if number < len(columns_nm) and len(columns_nm[number]) == len(row) else None
            for number, row in enumerate(rows)]


def off_pitch(rows, pitch_nm, columns_nm=None):
    """(name, row, column, unit, dx, dy) of every unit off its row's stated place or line.

    A row's origin and line are those that most of its units share, the leftmost
    unit's on a tie. A row whose stated columns do not fit it is left to the pattern's reading.
    """
    offsets = stated_offsets(rows, pitch_nm, columns_nm)
    origins = []
    for row, own in zip(rows, offsets):
        if own is None:
            origins.append(None)
            continue
        spots = [(unit.x_nm - own[column], unit.y_nm) for column, (unit, _) in enumerate(row)]
        origins.append(Counter(spots).most_common(1)[0][0])
    found = []
    for name, row_number, column, unit, _ in reading_order(rows):
        if origins[row_number - 1] is None:
            continue
        origin_x, line_y = origins[row_number - 1]
        x, y = unit.x_nm - offsets[row_number - 1][column - 1], unit.y_nm
        if (x, y) != (origin_x, line_y):
            found.append((name, row_number, column, unit, x - origin_x, y - line_y))
    return found


def off_gate(rows, gates, reached):
    """(name, row, column, unit, nets, stated) of every side unit whose gates reach more or other than the stated net.

    reached: id of a unit -> the named nets its gates reach.
    """
    found = []
    for name, row_number, column, unit, letter in reading_order(rows):
        if letter == DUMMY:
            continue
        nets = reached[id(unit)]
        if nets != {gates[letter]}:
            found.append((name, row_number, column, unit, nets, gates[letter]))
    return found


def named_nets(names_on, probed):
    """net id -> names: the labels on it less the names given by probe, and the probed names on their nets."""
    scope = {net: names - set(probed) for net, names in names_on.items()}
    for name, net in probed.items():
        if net is not None:
            scope.setdefault(net, set()).add(name)
    return scope


def validate_box(statement):
    box = statement.box_nm
    if box is None:
        return
    if (not isinstance(box, (list, tuple)) or len(box) != 4 or not all(number(value) for value in box)
            or box[0] >= box[2] or box[1] >= box[3]):
        raise CentroidError(f"{statement.name}: box {box!r} is not [left, bottom, right, top] in nm "
                            "with left below right and bottom below top")


def validate_columns(statement):
    columns, rows = statement.columns_nm, str(statement.pattern).split("/")
    if columns is not None and (
            not isinstance(columns, (list, tuple)) or len(columns) != len(rows)
            or not all(isinstance(row, (list, tuple)) and len(row) == len(text) and row and row[0] == 0
                       and all(number(value) for value in row) and list(row) == sorted(row)
                       for row, text in zip(columns, rows))):
        raise CentroidError(f"{statement.name}: columns {columns!r} are not one rising list of unit centres a "
                            f"pattern row, each from 0 and as long as its row")
    fingers = statement.fingers
    if fingers is not None and (statement.kind != "mos" or not whole_nm(fingers)):
        raise CentroidError(f"{statement.name}: fingers {fingers!r} are not a whole number above 0 of a mos unit")


def read_probes(statement):
    """net name -> (conductor name, DPoint in um) of each net the statement gives by a point."""
    probes = {} if statement.probes is None else statement.probes
    if not isinstance(probes, dict):
        raise CentroidError(f"{statement.name}: probes {probes!r} are not a table of net names")
    nets = {*statement.sides.values(), *(statement.gates or {}).values(), statement.dummy} - {None}
    layers = [name for name, _ in tech.STACK] + list(KINDS[statement.kind].layers)
    read = {}
    for net, probe in probes.items():
        if net not in nets:
            raise CentroidError(f"{statement.name}: probe of {net!r}, which is none of its nets")
        if not isinstance(probe, dict) or set(probe) != {"layer", "point_nm"}:
            raise CentroidError(f"{statement.name}: probe of net {net} {probe!r} is not a layer and a point_nm")
        layer, point = probe["layer"], probe["point_nm"]
        if layer not in layers:
            raise CentroidError(f"{statement.name}: probe of net {net} is on {layer!r}, "
                                f"not one of {', '.join(layers)}")
        if not isinstance(point, (list, tuple)) or len(point) != 2 or not all(number(value) for value in point):
            raise CentroidError(f"{statement.name}: probe of net {net} has point_nm {point!r}, not two numbers")
        read[net] = (layer, db.DPoint(point[0] / units.NM_PER_UM, point[1] / units.NM_PER_UM))
    return read


def validate(statements):
    checked = []
    stated_nets = {}
    for statement in statements:
        if isinstance(statement, dict):
            statement = Statement(**statement)
        if statement.columns_nm is None and not whole_nm(statement.pitch_nm):
            raise CentroidError(f"{statement.name}: pitch {statement.pitch_nm!r} is not a whole number of nm above 0")
        validate_columns(statement)
        if "/" in str(statement.pattern) and not whole_nm(statement.row_pitch_nm):
            raise CentroidError(f"{statement.name}: row pitch {statement.row_pitch_nm!r} of a pattern of several rows "
                                "is not a whole number of nm above 0")
        if statement.kind not in KINDS:
            raise CentroidError(f"{statement.name}: unknown unit kind {statement.kind}")
        if statement.bodies not in BODIES:
            raise CentroidError(f"{statement.name}: bodies {statement.bodies!r} is not one of {', '.join(BODIES)}")
        if statement.bodies == "open" and KINDS[statement.kind].open_conductors is None:
            raise CentroidError(f"{statement.name}: open bodies stated for {statement.kind} units, "
                                "only rppd units have resistor bodies")
        if statement.gates is not None:
            if statement.kind != "mos":
                raise CentroidError(f"{statement.name}: gates stated for {statement.kind} units, "
                                    "only mos units have gates")
            if not isinstance(statement.gates, dict) or set(statement.gates) != set(statement.sides):
                raise CentroidError(f"{statement.name}: gates {statement.gates!r} do not name sides "
                                    f"{sorted(statement.sides)}")
            for letter, net in statement.gates.items():
                if not isinstance(net, str) or not net:
                    raise CentroidError(f"{statement.name}: gate net {net!r} of side {letter} is not a net name")
        if len(statement.sides) != 2:
            raise CentroidError(f"{statement.name}: needs two sides, has {len(statement.sides)}")
        if DUMMY in statement.sides:
            raise CentroidError(f"{statement.name}: side letter {DUMMY} is kept for dummy units")
        letters = set(statement.sides) | ({DUMMY} if statement.dummy else set())
        rows = statement.pattern.split("/")
        if any(not row for row in rows) or not set("".join(rows)) <= letters:
            raise CentroidError(f"{statement.name}: pattern {statement.pattern!r} does not fit sides {sorted(letters)}")
        validate_box(statement)
        read_probes(statement)

        # A box holds its own units, so its nets need only differ within the statement.
        scope = stated_nets if statement.box_nm is None else {}
        for letter, net in statement.sides.items():
            if net in scope:
                raise CentroidError(f"net {net} is stated twice ({scope[net]} and {statement.name} {letter})")
            scope[net] = f"{statement.name} {letter}"
        if statement.box_nm is not None and statement.dummy in statement.sides.values():
            raise CentroidError(f"{statement.name}: dummy net {statement.dummy} is also a side")
        checked.append(statement)
    if not checked:
        raise CentroidError("no statements")
    if len({statement.name for statement in checked}) != len(checked):
        raise CentroidError("statement names repeat")

    # The units outside every box are shared, so they are read with one extraction.
    for kind in sorted({statement.kind for statement in checked}):
        unboxed = [statement for statement in checked if statement.kind == kind and statement.box_nm is None]
        if len({statement.bodies for statement in unboxed}) > 1:
            raise CentroidError(f"{kind} statements without a box state both bodies conduct and open "
                                f"({', '.join(statement.name for statement in unboxed)}); box them")

    # Dummy units carry no side net, so only their dummy net can tell which statement they belong to.
    dummy_owners = {}
    for statement in checked:
        if not statement.dummy or statement.box_nm is not None:
            continue
        if statement.dummy in stated_nets:
            side = stated_nets[statement.dummy]
            raise CentroidError(f"{statement.name}: dummy net {statement.dummy} is also side {side}")
        other = dummy_owners.setdefault((statement.kind, statement.dummy), statement.name)
        if other != statement.name:
            raise CentroidError(f"dummy net {statement.dummy} is stated for both {other} and {statement.name}")
    return checked


def check(gds_path, statements, cell=None):
    """The sides' centroids must coincide exactly, with no tolerance, and every unit must sit on its row's pitch."""
    statements = validate(statements)
    layout, top = read_layout(gds_path, cell)

    labels = gds.read_labels(layout, top)
    layout.flatten(top.cell_index(), -1, True)
    messages = []
    results = {statement.name: StatementResult(statement.name, True) for statement in statements}
    members = {statement.name: [] for statement in statements}
    gates_reach = {statement.name: {} for statement in statements}  # id of a unit -> named nets its gates reach

    # Each kind has its own conductors under Metal1, so each kind extracts its own nets.
    for kind in sorted({statement.kind for statement in statements}):
        rules = KINDS[kind]
        kind_statements = [statement for statement in statements if statement.kind == kind]
        found = rules.find(layout, top)
        if not found:
            messages.append(f"no {kind} units ({rules.marker}) in {top.name}")
        boxed = [statement for statement in kind_statements if statement.box_nm is not None]

        # Open bodies take an extraction of their own, in which each head of a body keeps its own net.
        for bodies in sorted({statement.bodies for statement in kind_statements}):
            opened = bodies == "open"
            same_bodies = [statement for statement in kind_statements if statement.bodies == bodies]

            # labels and nets
            nets = Nets(layout, top, rules.open_conductors if opened else rules.conductors)
            names_on, pieces = {}, {}
            for text, metal, point in labels:
                net = nets.net_id(metal, point)
                if net is not None:
                    names_on.setdefault(net, set()).add(text)
                    pieces.setdefault(text, set()).add(net)

            # nets by label or probe
            labelled = set().union(*names_on.values()) if names_on else set()
            probed = {}  # statement name -> net name -> net id, None where the probe lands on nothing
            for statement in same_bodies:
                roles = {net: f"side {letter}" for letter, net in statement.sides.items()}
                if statement.dummy:
                    roles[statement.dummy] = "dummy"
                for letter, net in (statement.gates or {}).items():
                    roles.setdefault(net, f"gate {letter}")
                probes = read_probes(statement)
                probed[statement.name] = {}
                noted = results[statement.name].messages
                for net, role in roles.items():
                    if net in probes:
                        layer, point = probes[net]
                        probed[statement.name][net] = nets.net_id(layer, point) if nets.covers(layer, point) else None
                        if probed[statement.name][net] is None:
                            noted.append(f"net {net} ({role}): probe at ({point.x:.3f}, {point.y:.3f}) um "
                                         f"lies on no {layer} in {top.name}")
                    elif net not in labelled:
                        noted.append(f"net {net} ({role}) has no label on a metal shape in {top.name}")
                    elif len(pieces[net]) > 1:
                        # Two labels of one name would join an open net by name alone.
                        noted.append(f"net {net} ({role}) is labelled on {len(pieces[net])} "
                                     "unconnected pieces of metal")
            scopes = {name: named_nets(names_on, own) for name, own in probed.items()}

            def reach(scope, probes):
                return set().union(*(scope.get(nets.net_id(conductor, point), set()) for conductor, point in probes))

            def assign(units, group, scope, unplaced):
                """Each unit to the side or the dummies of the statement in the group whose net it reaches.

                With open bodies a unit takes the side that either end reaches, and is a dummy where
                both ends reach the dummy net.
                """
                side_owner = {net: (statement, letter)
                              for statement in group for letter, net in statement.sides.items()}
                dummy_owner = {statement.dummy: statement for statement in group if statement.dummy}
                stated = set(side_owner) | set(dummy_owner)
                terminal = "ends reach" if opened else f"{rules.terminal} reaches"
                for unit in units:
                    if opened:
                        ends = [reach(scope, [probe]) for probe in unit.ends]
                        reached = set().union(*ends)
                        dummies = set(dummy_owner).intersection(*ends) if len(ends) > 1 else set()
                    else:
                        reached = reach(scope, unit.probes)
                        dummies = reached & set(dummy_owner)
                    sides = reached & set(side_owner)
                    if len(sides) == 1:
                        statement, letter = side_owner[sides.pop()]
                        members[statement.name].append((unit, letter))
                        if statement.gates:
                            gates_reach[statement.name][id(unit)] = reach(scopes[statement.name], unit.gate_probes)
                    elif len(sides) > 1:
                        text = f"{kind} unit at {place(unit)}: {terminal} {', '.join(sorted(sides))}"
                        for name in {side_owner[net][0].name for net in sides}:
                            results[name].messages.append(text)
                    elif len(dummies) == 1:
                        members[dummy_owner[dummies.pop()].name].append((unit, DUMMY))
                    elif dummies:
                        text = f"{kind} unit at {place(unit)}: {terminal} dummy nets {', '.join(sorted(dummies))}"
                        for name in {dummy_owner[net].name for net in dummies}:
                            results[name].messages.append(text)
                    elif opened and not unit.ends:
                        unplaced.append(f"{kind} unit at {place(unit)}: no GatPoly head touches its body")
                    elif opened and reached & stated:
                        each = " and ".join(sorted(", ".join(sorted(end & stated)) or "no stated net" for end in ends))
                        unplaced.append(f"{kind} unit at {place(unit)}: ends reach {each}; a dummy has its net "
                                        "at both ends")
                    else:
                        detail = f"{terminal} none of the stated nets" if unit.probes else rules.unprobed
                        unplaced.append(f"{kind} unit at {place(unit)}: {detail}")

            # units in each box
            for statement in boxed:
                if statement.bodies != bodies:
                    continue
                inside = [unit for unit in found if within(statement.box_nm, unit)]
                noted = results[statement.name].messages
                if not inside:
                    noted.append(f"no {kind} units ({rules.marker}) centred in box {list(statement.box_nm)} nm")
                assign(inside, [statement], scopes[statement.name], noted)

            # A boxed statement owns the units in its box, so the other statements share the rest of the cell.
            shared = [statement for statement in same_bodies if statement.box_nm is None]
            if shared:
                rest = [unit for unit in found if not any(within(statement.box_nm, unit) for statement in boxed)]
                own = {net: identity for statement in shared for net, identity in probed[statement.name].items()
                       if net in statement.sides.values() or net == statement.dummy}
                assign(rest, shared, named_nets(names_on, own), messages)

    # centroids and rows
    for statement in statements:
        result = results[statement.name]
        if statement.kind == "mos":
            joined, problems = join_fingers(members[statement.name], statement.fingers, row_window(statement))
            result.messages += problems
            reach = gates_reach[statement.name]
            for unit, _ in joined:
                reach[id(unit)] = set().union(*(reach.get(id(part), set()) for part in unit.parts))
            members[statement.name] = joined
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
            if dx or dy:
                result.messages.append(f"centroids apart by dx {float(dx):.1f} dy {float(dy):.1f} nm, "
                                       "they must coincide")

        several = "/" in statement.pattern
        rows = group_rows(members[statement.name], row_window(statement))
        result.rows = ["".join(letter for _, letter in row) for row in rows]
        result.off_pitch_nm = 0.0
        stated = "its stated column" if statement.columns_nm is not None else f"pitch {statement.pitch_nm} nm"
        for name, row_number, column, unit, dx, dy in off_pitch(rows, statement.pitch_nm, statement.columns_nm):
            result.off_pitch_nm = max(result.off_pitch_nm, float(abs(dx)), float(abs(dy)))
            result.messages.append(f"unit {name} (row {row_number}, column {column}) at {place(unit)} is off its row "
                                   f"by dx {float(dx):.1f} dy {float(dy):.1f} nm, {stated}")
        for row_number, line, dy in off_row_pitch(rows, statement.row_pitch_nm) if several else []:
            result.off_pitch_nm = max(result.off_pitch_nm, float(abs(dy)))
            result.messages.append(f"row {row_number} at y {to_um(line):.3f} um is off the row pitch by dy {float(dy):.1f} nm, "
                                   f"row pitch {statement.row_pitch_nm} nm")
        gated = off_gate(rows, statement.gates, gates_reach[statement.name]) if statement.gates else []
        for name, row_number, column, unit, nets, stated in gated:
            result.messages.append(f"unit {name} (row {row_number}, column {column}) at {place(unit)}: gate reaches "
                                   f"{', '.join(sorted(nets)) or 'no labelled net'}, stated {stated}")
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
    """NAME:A=CA,B=CB:ABBA/BAAB, or NAME:R=IREF,O=IOUT,D=VSS:DOOROOOOROOD:mos with dummies and a kind."""
    try:
        name, sides_text, pattern, *kind = text.split(":")
        sides = dict(item.split("=") for item in sides_text.split(","))
        if len(kind) > 1:
            raise ValueError
    except ValueError:
        raise argparse.ArgumentTypeError(f"pair {text!r} is not NAME:A=NET,B=NET[,D=NET]:PATTERN[:KIND]") from None
    dummy = sides.pop(DUMMY, None)
    return Statement(name, sides, pattern, kind[0] if kind else None, dummy)


def parse_gates(text):
    """A=NET,B=NET: the net each side's gates must reach."""
    try:
        return dict(item.split("=") for item in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"gates {text!r} are not A=NET,B=NET") from None


def format_result(result):
    state = "ok  " if result.ok else "FAIL"
    centroids = "  ".join(f"{letter} ({x:.4f}, {y:.4f}) um" for letter, (x, y) in result.centroids_um.items())
    offset = "offset n/a" if result.offset_nm is None else \
        f"offset dx {result.offset_nm[0]:.1f} dy {result.offset_nm[1]:.1f} nm"
    pitch = "" if result.off_pitch_nm is None else f"  off pitch {result.off_pitch_nm:.1f} nm"
    line = f"{result.name}: {state} rows {'/'.join(result.rows) or '-'}  {centroids}  {offset}{pitch}"
    return "\n".join([line] + [f"  {message}" for message in result.messages])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.checks.centroid")
    parser.add_argument("gds")
    parser.add_argument("--pair", action="append", type=parse_pair, required=True,
                        metavar="NAME:A=NET,B=NET[,D=NET]:PATTERN[:KIND]")
    parser.add_argument("--kind", default="npn", choices=sorted(KINDS), help="kind of the pairs that name none")
    parser.add_argument("--pitch-nm", type=int, required=True, help="unit to unit in every row")
    parser.add_argument("--row-pitch-nm", type=int, help="row to row, for patterns of several rows")
    parser.add_argument("--gates", type=parse_gates, metavar="A=NET,B=NET",
                        help="the net each side's gates must reach, for every mos pair")
    parser.add_argument("--bodies", default="conduct", choices=BODIES,
                        help="whether a resistor body conducts or each is read at its two ends, for every rppd pair")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    for statement in arguments.pair:
        statement.kind = statement.kind or arguments.kind
        statement.pitch_nm = arguments.pitch_nm
        statement.row_pitch_nm = arguments.row_pitch_nm
        statement.gates = None if arguments.gates is None else dict(arguments.gates)
        statement.bodies = arguments.bodies if statement.kind == "rppd" else "conduct"

    try:
        report = check(arguments.gds, arguments.pair, arguments.cell)
    except CentroidError as error:
        print(f"centroid: FAIL {error}")
        return 1

    print_report(report, "centroid")
    return 0 if report.ok else 1


def print_report(report, title):
    for result in report.statements:
        print(format_result(result))
    for message in report.messages:
        print(f"  {message}")
    worst = "n/a" if report.worst_nm is None else f"{report.worst_nm:.1f} nm"
    print(f"{title}: {'PASS' if report.ok else 'FAIL'} {len(report.statements)} statements, worst offset {worst}")


if __name__ == "__main__":
    sys.exit(main())
