"""Differential routes: two equal-length halves of one width, each shielded at a stated gap."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import gdstk
import klayout.db as db

from gilvar import tech, units
from gilvar.checks import gds

DOUBLED = db.ICplxTrans(2)  # to half database units, where the centre line of an odd width lies on the grid
HALF_NAMES = ("P", "N")  # halves the command line states, in order


class RoutesError(Exception):
    pass


@dataclass
class Statement:
    name: str
    layer: str  # "Metal1" to "Metal5"
    width_nm: int
    gap_nm: int  # half edge to shield edge
    halves: dict  # half name -> its label on the route layer, {"P": "P_START", "N": "N_START"}
    shield: str  # label of the shield net
    probes: dict = None  # label -> {"layer": metal name, "point_nm": [x, y]}, for nets found by place instead


@dataclass
class StatementResult:
    name: str
    ok: bool
    lengths_nm: dict = field(default_factory=dict)  # half -> centre line from the perimeter, P / 2 - W
    gdstk_nm: dict = field(default_factory=dict)  # half -> area over width, read with gdstk
    difference_nm: float = None
    longer: str = None  # half with the longer centre line, None when both are equal
    unshielded: list = field(default_factory=list)  # (half, x1, y1, x2, y2) um of each stretch without shield
    messages: list = field(default_factory=list)


@dataclass
class Report:
    ok: bool
    worst_difference_nm: float
    statements: list
    messages: list


# READING

def read_layout(gds_path, cell=None):
    return gds.read_layout(gds_path, cell, RoutesError)


class Areas:
    """The same stream read with gdstk, in nm, each metal's polygons merged."""

    def __init__(self, gds_path, cell_name):
        try:
            library = gdstk.read_gds(gds_path, unit=1e-9)
        except (OSError, RuntimeError, ValueError) as error:
            raise RoutesError(f"{gds_path}: gdstk cannot read it ({error})") from error
        cells = [cell for cell in library.cells if isinstance(cell, gdstk.Cell) and cell.name == cell_name]
        if len(cells) != 1:
            raise RoutesError(f"{gds_path}: gdstk finds {len(cells)} cells named {cell_name}")
        self.cell = cells[0]
        self.merged = {}

    def polygons(self, layer):
        if layer not in self.merged:
            drawn = self.cell.get_polygons(layer=layer[0], datatype=layer[1])
            self.merged[layer] = gdstk.boolean(drawn, [], "or") if drawn else []
        return self.merged[layer]

    def area_over(self, layer, points_nm):
        """Area of the merged polygons of the layer that overlap the given polygon, in nm squared."""
        outline = gdstk.Polygon(points_nm)
        return sum(polygon.area() for polygon in self.polygons(layer)
                   if any(piece.area() > 0 for piece in gdstk.boolean(polygon, outline, "and")))


# CONNECTIVITY

class Nets:
    """Metal1 to Metal5 joined through their vias."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.netlist.make_layer(gds.layer_index(layout, layer), name)
                       for name, layer in tech.STACK}
        for layer in self.layers.values():
            self.netlist.connect(layer)
        for (lower, _), (upper, _) in zip(tech.STACK, tech.STACK[1:]):
            self.netlist.connect(self.layers[lower], self.layers[upper])
        self.netlist.extract_netlist()

    def probe(self, conductor, point):
        return self.netlist.probe_net(self.layers[conductor], point)

    def covers(self, conductor, point):
        """Whether the point in um lies on a shape of the conductor, edges included.

        probe_net also finds a shape one database unit away, too far for a stated probe.
        """
        return any(polygon.bbox().to_dtype(self.dbu).contains(point) and polygon.to_dtype(self.dbu).inside(point)
                   for polygon in self.layers[conductor].each())

    def shapes(self, net, conductor):
        return self.netlist.shapes_of_net(net, self.layers[conductor], True)


def net_id(net):
    return None if net is None else (net.circuit().name, net.cluster_id)


# PATH SHAPE

def manhattan(a, b):
    return abs(b.x - a.x) + abs(b.y - a.y)


def signed_area(points):
    return sum(here.x * following.y - following.x * here.y
               for here, following in zip(points, points[1:] + points[:1]))


def centre_line(polygon, width):
    """(centre points in half database units, the two end caps as point pairs) or (None, reason).

    Walking both sides from one flush end to the other, the n-th corner of one side
    and the n-th corner of the other straddle the n-th bend of the centre line, so the
    centre line is the run of their midpoints. The path drawn from it must then cover
    exactly the polygon.
    """
    if polygon.holes():
        return None, plural(polygon.holes(), "hole")
    if not polygon.is_rectilinear():
        return None, "not Manhattan"
    points = list(polygon.each_point_hull())
    count = len(points)
    turn = 1 if signed_area(points) > 0 else -1

    def convex(index):
        before, here, after = points[index - 1], points[index], points[(index + 1) % count]
        return turn * ((here.x - before.x) * (after.y - here.y) - (here.y - before.y) * (after.x - here.x)) > 0

    caps = [index for index in range(count)
            if manhattan(points[index], points[(index + 1) % count]) == width
            and convex(index) and convex((index + 1) % count)]
    if len(caps) != 2:
        return None, f"{len(caps)} flush ends of the width, needs two"

    # sides
    first, second = caps
    one = [points[(first + 1 + step) % count] for step in range((second - first - 1) % count + 1)]
    other = [points[(first - step) % count] for step in range((first - second - 1) % count + 1)]
    if len(one) != len(other):
        return None, f"its sides have {len(one)} and {len(other)} corners"
    centre = [db.Point(a.x + b.x, a.y + b.y) for a, b in zip(one, other)]
    for start, end in zip(centre, centre[1:]):
        if start == end or (start.x != end.x and start.y != end.y):
            return None, "its sides do not pair into a Manhattan centre line"

    # redrawn path
    if not (db.Region(polygon).transformed(DOUBLED) ^ path_region(centre, width)).is_empty():
        return None, "it differs from the path along its centre line"
    length = sum(manhattan(start, end) for start, end in zip(centre, centre[1:]))
    if Fraction(length, 2) != Fraction(polygon.perimeter(), 2) - width:
        return None, "it runs over itself"
    ends = [(points[index], points[(index + 1) % count]) for index in caps]
    return centre, ends


def path_region(centre, width):
    """Union of segment rectangles in half database units, flush at both ends, a bend's corner square shared."""
    region = db.Region()
    last = len(centre) - 2
    for index, (start, end) in enumerate(zip(centre, centre[1:])):
        step_x = (end.x > start.x) - (end.x < start.x)
        step_y = (end.y > start.y) - (end.y < start.y)
        before = 0 if index == 0 else width
        after = 0 if index == last else width
        a = db.Point(start.x - step_x * before, start.y - step_y * before)
        b = db.Point(end.x + step_x * after, end.y + step_y * after)
        region.insert(db.Box(a, b).enlarged(width * abs(step_y), width * abs(step_x)))
    return region.merged()


# CHECK

def whole_nm(value):
    return isinstance(value, int) and not isinstance(value, bool) and value > 0


def filled(value):
    return isinstance(value, str) and value != ""


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_probes(statement):
    """label -> (metal name, DPoint in um) of each net the statement gives by a point.

    A half is found as the one route layer shape under its point, so its probe must be on the route layer.
    """
    probes = {} if statement.probes is None else statement.probes
    if not isinstance(probes, dict):
        raise RoutesError(f"{statement.name}: probes {probes!r} are not a table of labels")
    layers = {label: [statement.layer] for label in statement.halves.values()} | {statement.shield: list(tech.METALS)}
    read = {}
    for net, probe in probes.items():
        if net not in layers:
            raise RoutesError(f"{statement.name}: probe of {net!r}, which is neither a half nor the shield")
        if not isinstance(probe, dict) or set(probe) != {"layer", "point_nm"}:
            raise RoutesError(f"{statement.name}: probe of net {net} {probe!r} is not a layer and a point_nm")
        layer, point = probe["layer"], probe["point_nm"]
        if layer not in layers[net]:
            raise RoutesError(f"{statement.name}: probe of net {net} is on {layer!r}, "
                              f"not on {' or '.join(layers[net])}")
        if not isinstance(point, (list, tuple)) or len(point) != 2 or not all(number(value) for value in point):
            raise RoutesError(f"{statement.name}: probe of net {net} has point_nm {point!r}, not two numbers")
        read[net] = (layer, db.DPoint(point[0] / units.NM_PER_UM, point[1] / units.NM_PER_UM))
    return read


def validate(statements):
    checked = []
    for statement in statements:
        if isinstance(statement, dict):
            try:
                statement = Statement(**statement)
            except TypeError as error:
                raise RoutesError(f"route statement {statement}: {error}") from None
        name = statement.name
        if not filled(name):
            raise RoutesError(f"route name {name!r} is not a name")
        if statement.layer not in tech.METALS:
            raise RoutesError(f"{name}: layer {statement.layer!r} is not one of {', '.join(tech.METALS)}")
        if not whole_nm(statement.width_nm):
            raise RoutesError(f"{name}: width {statement.width_nm!r} is not a whole number of nm above 0")
        if not whole_nm(statement.gap_nm):
            raise RoutesError(f"{name}: gap {statement.gap_nm!r} is not a whole number of nm above 0")
        halves = statement.halves
        if not isinstance(halves, dict) or len(halves) != 2 or not all(filled(half) for half in halves):
            raise RoutesError(f"{name}: halves {halves!r} are not two named halves")
        labels = list(halves.values())
        if not all(filled(label) for label in labels) or labels[0] == labels[1]:
            raise RoutesError(f"{name}: half labels {labels!r} are not two different labels")
        if not filled(statement.shield) or statement.shield in labels:
            raise RoutesError(f"{name}: shield label {statement.shield!r} is not a label apart from the halves'")
        read_probes(statement)
        checked.append(statement)
    if not checked:
        raise RoutesError("no route statements")
    if len({statement.name for statement in checked}) != len(checked):
        raise RoutesError("route names repeat")
    return checked


def plural(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def named(layer):
    return f"{layer[0]}/{layer[1]}"


def at(point):
    return f"({point.x:.3f}, {point.y:.3f}) um"


def to_point(point, dbu):
    return db.Point(round(point.x / dbu), round(point.y / dbu))


def find_half(half, label, statement, labels, pieces, dbu, messages, probe=None):
    """The one merged polygon of the route layer under the half's labels or its probe, or None with a message."""
    layer = statement.layer
    points = [point for name, metal, point in labels if name == label and metal == layer]
    mark = f"label {label}"
    if probe is not None:
        points, mark = [probe[1]], f"probe of {label}"
    elif not points:
        elsewhere = sorted({metal for name, metal, _ in labels if name == label})
        layer_name = f"{layer} ({named((tech.METALS[layer][0], tech.LABEL_DATATYPE))})"
        if elsewhere:
            messages.append(f"half {half}: label {label} is on {', '.join(elsewhere)}, not on {layer_name}")
        else:
            messages.append(f"half {half}: no label {label} on {layer_name}")
        return None
    found, bare = set(), False
    for point in points:
        spot = to_point(point, dbu)
        under = [index for index, piece in enumerate(pieces) if piece.bbox().contains(spot) and piece.inside(spot)]
        if not under:
            bare = True
            messages.append(f"half {half}: {mark} at {at(point)} lies on no {layer}")
        found.update(under)
    if len(found) > 1:
        messages.append(f"half {half}: {mark} lies on {len(found)} separate {layer} shapes")
    if bare or len(found) != 1:
        return None
    return pieces[found.pop()]


def find_shield(statement, labels, nets, messages, probe=None):
    """Shield nets by identity and their merged shapes on the route layer, in half database units."""
    shield = statement.shield
    points = [(metal, point) for name, metal, point in labels if name == shield]
    mark = f"label {shield}"
    if probe is not None:
        points, mark = [probe], f"probe of {shield}"
    elif not points:
        messages.append(f"shield: no label {shield} on Metal1 to Metal5")
    found = {}
    for metal, point in points:
        net = nets.probe(metal, point) if probe is None or nets.covers(metal, point) else None
        if net is None:
            messages.append(f"shield: {mark} at {at(point)} lies on no {metal}")
        else:
            found[net_id(net)] = net
    shapes = db.Region()
    for net in found.values():
        shapes += nets.shapes(net, statement.layer)
    if found and shapes.is_empty():
        messages.append(f"shield: net {shield} has no {statement.layer}")
    return set(found), shapes.merged().transformed(DOUBLED)


def beyond_end(cap, outline, reach):
    """The box past a flush end, reach deep and as wide as the cap plus reach on both sides, half database units.

    The cap is the end edge of the half. Outward is the side of the cap that the half's
    outline does not cover.
    """
    a, b = (db.Point(2 * point.x, 2 * point.y) for point in cap)
    middle = db.Point((a.x + b.x) // 2, (a.y + b.y) // 2)
    if a.y == b.y:
        outward = -1 if outline.inside(db.Point(middle.x, middle.y + 1)) else 1
        low, high = min(a.x, b.x) - reach, max(a.x, b.x) + reach
        return db.Box(low, a.y, high, a.y + outward * reach)
    outward = -1 if outline.inside(db.Point(middle.x + 1, middle.y)) else 1
    low, high = min(a.y, b.y) - reach, max(a.y, b.y) + reach
    return db.Box(a.x, low, a.x + outward * reach, high)


def shield_beside(half, polygon, ends, shield, gap, band, dbu_nm, result):
    """Stretches of the band from the gap to the gap plus one band off the half's edges not on shield metal, and
    shield metal inside the gap, along the whole half up to the lines of its flush ends.

    Everything is in half database units. The band is the half grown by the gap and by
    the gap plus a band with square corners, so at an outer corner it wraps around the
    corner square and at an inner corner it stops where the bands of the two edges meet.
    Past a flush end the half's net goes on in other metal, so the band is cut there.
    """
    outline = polygon.transformed(DOUBLED)
    drawn = db.Region(outline)
    near = drawn.sized(2 * gap)
    reach = 2 * (gap + band) + 1
    zones = db.Region()
    for cap in ends:
        zones.insert(beyond_end(cap, outline, reach))
    ring = drawn.sized(2 * (gap + band)) - near - zones
    scale = float(dbu_nm) / 2 / units.NM_PER_UM

    for piece in (ring - shield).merged().each():
        box = piece.bbox()
        x1, y1, x2, y2 = (value * scale for value in (box.left, box.bottom, box.right, box.top))
        length = piece.area() / (2 * band) * float(dbu_nm) / 2
        result.unshielded.append((half, x1, y1, x2, y2))
        result.messages.append(f"half {half}: no shield at the gap from ({x1:.3f}, {y1:.3f}) to "
                               f"({x2:.3f}, {y2:.3f}) um, {length:.1f} nm")
    for piece in ((near - drawn - zones) & shield).merged().each():
        box = piece.bbox()
        x1, y1, x2, y2 = (value * scale for value in (box.left, box.bottom, box.right, box.top))
        result.messages.append(f"half {half}: shield inside the gap from ({x1:.3f}, {y1:.3f}) to "
                               f"({x2:.3f}, {y2:.3f}) um")


def check_route(statement, labels, nets, areas, pieces, dbu):
    result = StatementResult(statement.name, False)
    messages = result.messages
    dbu_nm = Fraction(str(dbu)) * units.NM_PER_UM
    width, gap = Fraction(statement.width_nm) / dbu_nm, Fraction(statement.gap_nm) / dbu_nm
    if width.denominator != 1 or gap.denominator != 1:
        messages.append(f"width {statement.width_nm} nm or gap {statement.gap_nm} nm is not a whole number of "
                        f"database units of {float(dbu_nm):g} nm")
        return result
    width, gap = int(width), int(gap)
    band = max(1, round(1 / dbu_nm))  # 1 nm, or one database unit where that is larger
    layer = tech.METALS[statement.layer]

    # halves and shield
    probes = read_probes(statement)
    shield_ids, shield = find_shield(statement, labels, nets, messages, probes.get(statement.shield))
    found = {}
    for half, label in statement.halves.items():
        polygon = find_half(half, label, statement, labels, pieces, dbu, messages, probes.get(label))
        if polygon is not None:
            found[half] = polygon

    # shorts
    ids = {half: net_id(nets.probe(statement.layer, gds.interior_point(polygon, dbu)))
           for half, polygon in found.items()}
    for half, identity in ids.items():
        if identity is None:
            messages.append(f"half {half}: no net found on its {statement.layer}")
        elif identity in shield_ids:
            messages.append(f"half {half}: shorted to shield {statement.shield}")
    if len(ids) == 2 and None not in ids.values() and len(set(ids.values())) == 1:
        messages.append(f"halves {' and '.join(ids)}: shorted to each other")
    shorted = {half for half, identity in ids.items()
               if identity is None or identity in shield_ids or list(ids.values()).count(identity) > 1}

    # lengths
    ends_of = {}
    for half, polygon in found.items():
        if half in shorted:
            continue
        centre, detail = centre_line(polygon, width)
        if centre is None:
            messages.append(f"half {half}: its {statement.layer} is not a path of width {statement.width_nm} nm "
                            f"with flush ends ({detail})")
            continue
        ends_of[half] = detail
        length = (Fraction(polygon.perimeter(), 2) - width) * dbu_nm
        points_nm = [(float(point.x * dbu_nm), float(point.y * dbu_nm)) for point in polygon.each_point_hull()]
        area_length = Fraction(areas.area_over(layer, points_nm)) / statement.width_nm
        result.lengths_nm[half] = float(length)
        result.gdstk_nm[half] = float(area_length)
        if abs(length - area_length) > units.GRID_NM:
            messages.append(f"half {half}: {float(length):.1f} nm from the perimeter but {float(area_length):.1f} nm "
                            f"from the gdstk area, more than {units.GRID_NM} nm apart")

    # difference
    if len(result.lengths_nm) == 2:
        (first, one), (second, other) = result.lengths_nm.items()
        result.difference_nm = abs(one - other)
        result.longer = None if one == other else (first if one > other else second)
        if result.difference_nm > units.GRID_NM:
            messages.append(f"half {result.longer} is longer: {first} {one:.1f} nm, {second} {other:.1f} nm, "
                            f"{result.difference_nm:.1f} nm apart, at most {units.GRID_NM} nm")

    # shield beside each half
    for half, ends in ends_of.items():
        shield_beside(half, found[half], ends, shield, gap, band, dbu_nm, result)

    result.ok = not messages
    return result


def check(gds_path, statements, cell=None):
    """Each half is a path of the stated width, both are equally long, and shield metal runs beside them at the gap."""
    statements = validate(statements)
    layout, top = read_layout(gds_path, cell)
    areas = Areas(gds_path, top.name)

    labels = gds.read_labels(layout, top)
    layout.flatten(top.cell_index(), -1, True)
    messages = []
    by_label = [net for statement in statements for net in [*statement.halves.values(), statement.shield]
                if net not in read_probes(statement)]
    if not labels and by_label:
        messages.append(f"no labels on Metal1 to Metal5 (datatype {tech.LABEL_DATATYPE}) in {top.name}")

    nets = Nets(layout, top)
    results = []
    for statement in statements:
        index = gds.layer_index(layout, tech.METALS[statement.layer])
        pieces = list(db.Region(top.begin_shapes_rec(index)).merged().each())
        results.append(check_route(statement, labels, nets, areas, pieces, layout.dbu))

    differences = [result.difference_nm for result in results]
    worst = None if None in differences else max(differences)
    ok = not messages and all(result.ok for result in results)
    return Report(ok, worst, results, messages)


# COMMAND LINE

def parse_route(text):
    """NAME:LAYER:WIDTH_NM:GAP_NM:P_LABEL,N_LABEL:SHIELD_LABEL"""
    try:
        name, layer, width, gap, labels, shield = text.split(":")
        labels = labels.split(",")
        if len(labels) != len(HALF_NAMES):
            raise ValueError
        return Statement(name, layer, int(width), int(gap), dict(zip(HALF_NAMES, labels)), shield)
    except ValueError:
        raise argparse.ArgumentTypeError(
            f"route {text!r} is not NAME:LAYER:WIDTH_NM:GAP_NM:P_LABEL,N_LABEL:SHIELD_LABEL") from None


def format_result(result):
    state = "ok  " if result.ok else "FAIL"
    halves = []
    for half in result.lengths_nm:
        halves.append(f"{half} {result.lengths_nm[half]:.1f} nm (gdstk {result.gdstk_nm[half]:.1f})")
    difference = "difference n/a" if result.difference_nm is None else f"difference {result.difference_nm:.1f} nm"
    line = f"{result.name}: {state} {'  '.join(halves) or 'no lengths'}  {difference}"
    return "\n".join([line] + [f"  {message}" for message in result.messages])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.checks.routes")
    parser.add_argument("gds")
    parser.add_argument("--route", action="append", type=parse_route, required=True,
                        metavar="NAME:LAYER:WIDTH_NM:GAP_NM:P_LABEL,N_LABEL:SHIELD_LABEL")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.gds, arguments.route, arguments.cell)
    except RoutesError as error:
        print(f"routes: FAIL {error}")
        return 1

    print_report(report, "routes")
    return 0 if report.ok else 1


def print_report(report, title):
    for result in report.statements:
        print(format_result(result))
    for message in report.messages:
        print(f"  {message}")
    worst = "n/a" if report.worst_difference_nm is None else f"{report.worst_difference_nm:.1f} nm"
    print(f"{title}: {'PASS' if report.ok else 'FAIL'} {len(report.statements)} routes, worst difference {worst}")


if __name__ == "__main__":
    sys.exit(main())
