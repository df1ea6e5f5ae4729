import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

from gilvar import tech, units
from gilvar.checks import gds

DEFAULT_REACH_UM = 10.0  # band beyond the guarded box when no outer box is stated
SIDES = ("left", "bottom", "right", "top")


class RingsError(Exception):
    pass


@dataclass
class Statement:
    name: str
    kind: str  # "tie" or "isolation"
    net: str
    guarded: list  # [x1, y1, x2, y2] um, the box the ring must enclose
    pitch: float  # generator's contact pitch in um
    outer: list = None  # [x1, y1, x2, y2] um, the ring's outer box


@dataclass
class LayerResult:
    name: str
    polygons: int
    holes: int
    encloses: bool  # the one hole encloses the guarded box


@dataclass
class RingResult:
    name: str
    kind: str
    net: str
    ok: bool
    layers: list = field(default_factory=list)
    contacts: int = 0
    gaps_nm: dict = field(default_factory=dict)  # side -> largest step along the centre line
    largest_gap_nm: float = None
    reached: list = field(default_factory=list)  # label names on the ring's net
    messages: list = field(default_factory=list)


@dataclass
class Report:
    ok: bool
    worst_gap_nm: float
    rings: list
    messages: list


# READING

def read_layout(gds_path, cell=None):
    return gds.read_layout(gds_path, cell, RingsError)


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(gds.layer_index(layout, layer))).merged()


def to_dbu_box(values, dbu):
    step = Fraction(str(dbu))
    x1, y1, x2, y2 = (round(Fraction(str(value)) / step) for value in values)
    return db.Box(x1, y1, x2, y2)


# RING LAYERS

def named(layer):
    return f"{layer[0]}/{layer[1]}"


LAYER_NAMES = {
    "ptap": f"ptap (Activ {named(tech.ACTIV)} under pSD {named(tech.PSD)})",
    "ntap": f"ntap (Activ {named(tech.ACTIV)} in NWell, not under pSD {named(tech.PSD)})",
    "NWell": f"NWell {named(tech.NWELL)}",
    "nBuLay": f"nBuLay {named(tech.NBULAY)}",
    "NWell over nBuLay": "NWell over nBuLay",
    "Metal1": f"Metal1 {named(tech.METAL1)}",
}


def tie_layers(drawn):
    """Continuous layers under Metal1 in report order, the diffusion that carries the contacts first."""
    return [("ptap", drawn["Activ"] & drawn["pSD"])]


def isolation_layers(drawn):
    ntap = (drawn["Activ"] & drawn["NWell"]) - drawn["pSD"]
    return [("ntap", ntap), ("NWell", drawn["NWell"]), ("nBuLay", drawn["nBuLay"]),
            ("NWell over nBuLay", drawn["NWell"] & drawn["nBuLay"])]


KINDS = {"tie": tie_layers, "isolation": isolation_layers}


def count(polygons, guarded):
    holes = sum(polygon.holes() for polygon in polygons)
    encloses = False
    if len(polygons) == 1 and holes == 1:
        hole = db.Polygon(list(polygons[0].each_point_hole(0)))
        encloses = (db.Region(guarded) - db.Region(hole)).is_empty()
    return holes, encloses


def select_ring(shapes, window, band):
    return [polygon for polygon in (shapes & window).merged().overlapping(band).each()]


# CONTACT GAPS

def side_gaps(contacts, outer, inner):
    """Largest step per side along the centre line of the diffusion ring, in dbu.

    Contact centres are projected onto the centre line, and a contact whose centre lies
    in a corner square counts for both of its sides. Every step along a side, from one
    corner through each contact to the other corner, must be no longer than the pitch.
    """
    left, right = Fraction(outer.left + inner.left, 2), Fraction(outer.right + inner.right, 2)
    bottom, top = Fraction(outer.bottom + inner.bottom, 2), Fraction(outer.top + inner.top, 2)
    spans = {"left": (bottom, top), "right": (bottom, top), "bottom": (left, right), "top": (left, right)}
    positions = {side: [] for side in SIDES}
    for contact in contacts:
        box = contact.bbox()
        x, y = Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)
        if x <= inner.left:
            positions["left"].append(y)
        if x >= inner.right:
            positions["right"].append(y)
        if y <= inner.bottom:
            positions["bottom"].append(x)
        if y >= inner.top:
            positions["top"].append(x)

    gaps = {}
    for side in SIDES:
        start, end = spans[side]
        stops = [start] + sorted(min(max(value, start), end) for value in positions[side]) + [end]
        gaps[side] = (max(after - before for before, after in zip(stops, stops[1:])), len(positions[side]))
    return gaps


# CONNECTIVITY

class Nets:
    def __init__(self, layout, top):
        self.layout = layout
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for name, layer in tech.STACK:
            self.drawn(layer, name)
        poly = self.drawn(tech.GATPOLY, "GatPoly")
        self.layers["Diffusion"] = self.drawn(tech.ACTIV) - poly
        self.netlist.register(self.layers["Diffusion"], "Diffusion")
        self.drawn(tech.CONT, "Cont")

        joins = [(lower, upper) for (lower, _), (upper, _) in zip(tech.STACK, tech.STACK[1:])]
        joins += [("Diffusion", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1")]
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

    def net_id(self, conductor, point):
        net = self.netlist.probe_net(self.layers[conductor], point)
        return None if net is None else (net.circuit().name, net.cluster_id)


# CHECK

def validate(statements):
    checked = []
    for statement in statements:
        if isinstance(statement, dict):
            try:
                statement = Statement(**statement)
            except TypeError as error:
                raise RingsError(f"ring statement {statement}: {error}") from None
        name = statement.name
        if statement.kind not in KINDS:
            raise RingsError(f"{name}: unknown ring kind {statement.kind}")
        if not isinstance(statement.net, str) or not statement.net:
            raise RingsError(f"{name}: needs a net name")
        boxes = {"guarded": statement.guarded}
        if statement.outer is not None:
            boxes["outer"] = statement.outer
        for role, values in boxes.items():
            if len(values) != 4 or not all(isinstance(value, (int, float)) for value in values):
                raise RingsError(f"{name}: {role} box {values} is not four numbers")
            x1, y1, x2, y2 = values
            if x1 >= x2 or y1 >= y2:
                raise RingsError(f"{name}: {role} box {values} is empty")
        if not isinstance(statement.pitch, (int, float)) or statement.pitch <= 0:
            raise RingsError(f"{name}: contact pitch {statement.pitch} is not a positive length")
        if statement.outer is not None:
            gx1, gy1, gx2, gy2 = statement.guarded
            ox1, oy1, ox2, oy2 = statement.outer
            if not (ox1 < gx1 and oy1 < gy1 and gx2 < ox2 and gy2 < oy2):
                raise RingsError(f"{name}: guarded box {statement.guarded} is not inside outer box {statement.outer}")
        checked.append(statement)
    if not checked:
        raise RingsError("no ring statements")
    if len({statement.name for statement in checked}) != len(checked):
        raise RingsError("ring names repeat")
    return checked


def plural(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def check_ring(statement, dbu, drawn, nets, names_on):
    result = RingResult(statement.name, statement.kind, statement.net, False)
    dbu_nm = Fraction(str(dbu)) * units.NM_PER_UM
    guarded = to_dbu_box(statement.guarded, dbu)
    if statement.outer is None:
        reach = round(Fraction(str(DEFAULT_REACH_UM)) / Fraction(str(dbu)))
        outer = guarded.enlarged(reach, reach)
    else:
        outer = to_dbu_box(statement.outer, dbu)

    # A ring's shapes on a layer are the merged polygons inside the outer box that
    # overlap the band between the guarded and outer boxes. Metal1 is also cut at the
    # guarded box, because straps from the ring into the cell are ordinary, and only its
    # pieces over the ring's own diffusion are kept, so the Metal1 of a ring of the other
    # kind in the same band is not counted.
    window = db.Region(outer)
    band = window - db.Region(guarded)
    layers = KINDS[statement.kind](drawn)
    rings = {name: select_ring(shapes, window, band) for name, shapes in layers}
    diffusion_name = layers[0][0]
    diffusion = rings[diffusion_name]
    rings["Metal1"] = list((drawn["Metal1"] & band).merged().overlapping(db.Region(diffusion)).each())
    metal = rings["Metal1"]

    # closure
    for name in [name for name, _ in layers] + ["Metal1"]:
        polygons = rings[name]
        holes, encloses = count(polygons, guarded)
        result.layers.append(LayerResult(name, len(polygons), holes, encloses))
        label = LAYER_NAMES[name]
        if not polygons:
            result.messages.append(f"{label}: no shapes in the ring band")
        elif len(polygons) != 1 or holes != 1:
            result.messages.append(f"{label}: {plural(len(polygons), 'polygon')} with {plural(holes, 'hole')}, "
                                   f"needs one polygon with one hole")
        elif not encloses:
            result.messages.append(f"{label}: the hole does not enclose the guarded box")

    # contacts per side
    contacts = list(drawn["Cont"].overlapping(db.Region(diffusion)).overlapping(db.Region(metal)).each())
    result.contacts = len(contacts)
    if not contacts:
        result.messages.append("no contacts between the ring's diffusion and its Metal1")
    if len(diffusion) == 1 and diffusion[0].holes() == 1:
        inner = db.Polygon(list(diffusion[0].each_point_hole(0))).bbox()
        pitch_nm = Fraction(str(statement.pitch)) * units.NM_PER_UM
        for side, (gap, found) in side_gaps(contacts, diffusion[0].bbox(), inner).items():
            gap_nm = gap * dbu_nm
            result.gaps_nm[side] = float(gap_nm)
            if not found:
                result.messages.append(f"{side} side: no contacts")
            elif gap_nm > pitch_nm:
                result.messages.append(f"{side} side: contact gap {float(gap_nm):.1f} nm, "
                                       f"pitch {float(pitch_nm):.1f} nm")
        result.largest_gap_nm = max(result.gaps_nm.values())
    else:
        result.messages.append(f"contact gaps not measured, {LAYER_NAMES[diffusion_name]} is not one closed ring")

    # net reached
    reached = set()
    for polygon in diffusion:
        reached |= names_on.get(nets.net_id("Diffusion", gds.interior_point(polygon, dbu)), set())
    result.reached = sorted(reached)
    if not diffusion:
        result.messages.append("no diffusion to trace the net from")
    elif not reached:
        result.messages.append(f"the ring's diffusion reaches no label, stated {statement.net}")
    elif statement.net not in reached:
        result.messages.append(f"the ring's diffusion reaches {', '.join(result.reached)}, stated {statement.net}")
    elif len(reached) > 1:
        others = ", ".join(name for name in result.reached if name != statement.net)
        result.messages.append(f"the ring's diffusion reaches {others} besides {statement.net}")

    result.ok = not result.messages
    return result


def check(gds_path, statements, cell=None):
    statements = validate(statements)
    layout, top = read_layout(gds_path, cell)

    labels = gds.read_labels(layout, top)
    layout.flatten(top.cell_index(), -1, True)
    messages = []
    if not labels:
        messages.append(f"no labels on Metal1 to Metal5 (datatype {tech.LABEL_DATATYPE}) in {top.name}")

    # labels and nets
    nets = Nets(layout, top)
    names_on = {}
    for text, metal, point in labels:
        net = nets.net_id(metal, point)
        if net is not None:
            names_on.setdefault(net, set()).add(text)

    drawn_layers = {"Activ": tech.ACTIV, "pSD": tech.PSD, "NWell": tech.NWELL, "nBuLay": tech.NBULAY,
                    "Cont": tech.CONT, "Metal1": tech.METAL1}
    drawn = {name: region(layout, top, layer) for name, layer in drawn_layers.items()}
    results = [check_ring(statement, layout.dbu, drawn, nets, names_on) for statement in statements]

    gaps = [result.largest_gap_nm for result in results]
    worst = None if None in gaps else max(gaps)
    ok = not messages and all(result.ok for result in results)
    return Report(ok, worst, results, messages)


# COMMAND LINE

def parse_ring(text):
    """NAME:KIND:NET:x1,y1,x2,y2:PITCH, optionally followed by :x1,y1,x2,y2 of the outer box."""
    try:
        name, kind, net, guarded, pitch, *outer = text.split(":")
        if len(outer) > 1:
            raise ValueError
        boxes = [[float(value) for value in box.split(",")] for box in [guarded] + outer]
        if any(len(box) != 4 for box in boxes):
            raise ValueError
        return Statement(name, kind, net, boxes[0], float(pitch), boxes[1] if outer else None)
    except ValueError:
        raise argparse.ArgumentTypeError(
            f"ring {text!r} is not NAME:KIND:NET:x1,y1,x2,y2:PITCH[:x1,y1,x2,y2]") from None


def format_result(result):
    state = "ok  " if result.ok else "FAIL"
    layers = "  ".join(f"{layer.name} {layer.polygons}/{layer.holes}" for layer in result.layers)
    gaps = "gaps n/a" if not result.gaps_nm else \
        "gaps " + " ".join(f"{side} {gap:.1f}" for side, gap in result.gaps_nm.items()) + " nm"
    reached = ", ".join(result.reached) or "no label"
    line = f"{result.name}: {state} {result.kind} {result.net}  {layers}  {result.contacts} contacts  {gaps}  " \
           f"reaches {reached}"
    return "\n".join([line] + [f"  {message}" for message in result.messages])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.checks.rings")
    parser.add_argument("gds")
    parser.add_argument("--ring", action="append", type=parse_ring, required=True,
                        metavar="NAME:KIND:NET:x1,y1,x2,y2:PITCH[:x1,y1,x2,y2]")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.gds, arguments.ring, arguments.cell)
    except RingsError as error:
        print(f"rings: FAIL {error}")
        return 1

    print_report(report, "rings")
    return 0 if report.ok else 1


def print_report(report, title):
    for result in report.rings:
        print(format_result(result))
    for message in report.messages:
        print(f"  {message}")
    worst = "n/a" if report.worst_gap_nm is None else f"{report.worst_gap_nm:.1f} nm"
    print(f"{title}: {'PASS' if report.ok else 'FAIL'} {len(report.rings)} rings, worst contact gap {worst}")


if __name__ == "__main__":
    sys.exit(main())
