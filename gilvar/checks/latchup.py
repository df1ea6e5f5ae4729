import argparse
import itertools
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from gilvar import tech, units
from gilvar.checks import gds

LIMIT_UM = 20.0  # LU.b
TOLERANCE_NM = 0.1  # the search stops once the worst is known to this
ENVELOPE_FUNCTIONS = 8  # most planes and cones solved together in one cell
EPSILON_NM = 1e-6  # float slack of the cell geometry
PLANE, CONE = "plane", "cone"
LISTED_AREAS = 10  # areas past the limit named in the messages


class LatchupError(Exception):
    pass


@dataclass
class Report:
    ok: bool
    worst_um: float  # None without N+ areas or without ties
    where: tuple  # (x, y) in um of the farthest point, None with worst_um
    areas: int  # N+ Activ polygons in the p-well
    ties: int  # pSD tie polygons in the p-well
    messages: list
    cell: str = ""


# READING

def read_layout(gds_path, cell=None):
    return gds.read_layout(gds_path, cell, LatchupError)


def derive(layout, top):
    """N+ Activ and pSD ties in the p-well, flattened through the hierarchy.

    This follows the kit's LU.b derivation. The p-well is everything outside NWell,
    PWell:block and a 1 nm band inside the DigiSub edge. N+ Activ is Activ outside pSD
    and nSD:block, a tie is Activ under pSD. Like the kit deck, we ask for no Cont on a
    tie and exclude no device marker for this rule.
    """
    def drawn(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    band = max(1, round(1 / (layout.dbu * units.NM_PER_UM)))
    digisub = drawn(tech.DIGISUB)
    outside_pwell = drawn(tech.NWELL) | drawn(tech.PWELL_BLOCK) | (digisub - digisub.sized(-band))
    activ = drawn(tech.ACTIV)
    psd = drawn(tech.PSD)
    nplus = (activ - (psd | drawn(tech.NSD_BLOCK))) - outside_pwell
    ties = (activ & psd) - outside_pwell
    return nplus.merged(), ties.merged()


# PLANE GEOMETRY, IN NM

class Segment:
    """A tie edge. Its distance is a plane over its slab and a cone about each end beyond it."""
    __slots__ = ("ax", "ay", "bx", "by", "ux", "uy", "length")

    def __init__(self, ax, ay, bx, by):
        self.ax, self.ay, self.bx, self.by = ax, ay, bx, by
        self.length = math.hypot(bx - ax, by - ay)
        self.ux, self.uy = (bx - ax) / self.length, (by - ay) / self.length

    def distance(self, x, y):
        along = (x - self.ax) * self.ux + (y - self.ay) * self.uy
        if along <= 0:
            return math.hypot(x - self.ax, y - self.ay)
        if along >= self.length:
            return math.hypot(x - self.bx, y - self.by)
        return abs((x - self.ax) * self.uy - (y - self.ay) * self.ux)

    def along_line(self, offset):
        """(a, b, c) of the line across the edge at offset along it, a x + b y + c <= 0 before it."""
        return self.ux, self.uy, -(self.ax * self.ux + self.ay * self.uy) - offset

    def across_line(self):
        return self.uy, -self.ux, -(self.ax * self.uy - self.ay * self.ux)

    def form(self, cell):
        """Distance functions of the edge over a convex cell, and a line to split the cell by.

        The functions are exact where the cell lies in one part of the edge's neighbourhood.
        Otherwise both end cones stand in, which bound the distance from above, and the split
        line is the part boundary that crosses the cell.
        """
        a, b, c = self.along_line(0)
        alongs = [a * x + b * y + c for x, y in cell]
        low, high = min(alongs), max(alongs)
        cones = [(CONE, self.ax, self.ay), (CONE, self.bx, self.by)]
        if high <= EPSILON_NM:
            return cones[:1], None
        if low >= self.length - EPSILON_NM:
            return cones[1:], None
        if low < -EPSILON_NM:
            return cones, self.along_line(0)
        if high > self.length + EPSILON_NM:
            return cones, self.along_line(self.length)
        a, b, c = self.across_line()
        acrosses = [a * x + b * y + c for x, y in cell]
        if min(acrosses) >= -EPSILON_NM:
            return [(PLANE, a, b, c)], None
        if max(acrosses) <= EPSILON_NM:
            return [(PLANE, -a, -b, -c)], None
        return cones, (a, b, c)


def point_segment(x, y, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    span = dx * dx + dy * dy
    t = 0.0 if span == 0 else min(1.0, max(0.0, ((x - ax) * dx + (y - ay) * dy) / span))
    return math.hypot(x - ax - t * dx, y - ay - t * dy)


def turn(ax, ay, bx, by, cx, cy):
    return (bx - ax) * (cy - ay) - (by - ay) * (cx - ax)


def segment_gap(segment, px, py, qx, qy):
    s = segment
    if (turn(px, py, qx, qy, s.ax, s.ay) * turn(px, py, qx, qy, s.bx, s.by) < 0
            and turn(s.ax, s.ay, s.bx, s.by, px, py) * turn(s.ax, s.ay, s.bx, s.by, qx, qy) < 0):
        return 0.0
    return min(s.distance(px, py), s.distance(qx, qy),
               point_segment(s.ax, s.ay, px, py, qx, qy), point_segment(s.bx, s.by, px, py, qx, qy))


def inside(cell, x, y, slack=0.0):
    """Whether a point lies in a convex cell, or within slack of it."""
    area = sum(turn(0, 0, *cell[i - 1], *cell[i]) for i in range(len(cell)))
    sign = 1 if area >= 0 else -1
    for i in range(len(cell)):
        (x1, y1), (x2, y2) = cell[i - 1], cell[i]
        length = math.hypot(x2 - x1, y2 - y1)
        if length and sign * turn(x1, y1, x2, y2, x, y) < -slack * length:
            return False
    return True


def gap(segment, cell):
    """Least distance from a tie edge to a convex cell."""
    if len(cell) > 2 and inside(cell, segment.ax, segment.ay):
        return 0.0
    return min(segment_gap(segment, *cell[i - 1], *cell[i]) for i in range(len(cell)))


def clip(cell, a, b, c):
    """The part of a convex polygon where a x + b y + c <= 0."""
    kept = []
    for i in range(len(cell)):
        x1, y1 = cell[i - 1]
        x2, y2 = cell[i]
        v1, v2 = a * x1 + b * y1 + c, a * x2 + b * y2 + c
        if (v1 < 0 < v2) or (v2 < 0 < v1):
            t = v1 / (v1 - v2)
            kept.append((x1 + t * (x2 - x1), y1 + t * (y2 - y1)))
        if v2 <= 0:
            kept.append((x2, y2))
    return kept


# LOWER ENVELOPE OF PLANES AND CONES

def roots(a, b, c):
    size = max(abs(a), abs(b), abs(c))
    if size == 0:
        return []
    if abs(a) <= 1e-12 * size:
        return [] if abs(b) <= 1e-12 * size else [-c / b]
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return []
    q = -(b + math.copysign(math.sqrt(discriminant), b)) / 2
    return [q / a] + ([c / q] if q else [])


def value(function, x, y):
    if function[0] == PLANE:
        return function[1] * x + function[2] * y + function[3]
    return math.hypot(x - function[1], y - function[2])


def row(function, reference):
    """Linear equation (a, b, c, d), a x + b y + c rho = d, of a function at distance rho.

    A cone gives one only as its difference from the reference cone.
    """
    if function[0] == PLANE:
        return function[1], function[2], -1.0, -function[3]
    _, qx, qy = function
    _, rx, ry = reference
    return 2 * (rx - qx), 2 * (ry - qy), 0.0, rx * rx + ry * ry - qx * qx - qy * qy


def meet(first, second):
    """The line of (x, y, rho) solving two linear equations, as a point and a direction."""
    a1, b1, c1, d1 = first
    a2, b2, c2, d2 = second
    vx, vy, vz = b1 * c2 - c1 * b2, c1 * a2 - a1 * c2, a1 * b2 - b1 * a2
    size = math.sqrt((a1 * a1 + b1 * b1 + c1 * c1) * (a2 * a2 + b2 * b2 + c2 * c2))
    if math.sqrt(vx * vx + vy * vy + vz * vz) <= 1e-12 * size:
        return None
    if abs(vz) >= max(abs(vx), abs(vy)):
        point = ((d1 * b2 - b1 * d2) / vz, (a1 * d2 - d1 * a2) / vz, 0.0)
    elif abs(vx) >= abs(vy):
        point = (0.0, (d1 * c2 - c1 * d2) / vx, (b1 * d2 - d1 * b2) / vx)
    else:
        point = ((d1 * c2 - c1 * d2) / -vy, 0.0, (a1 * d2 - d1 * a2) / -vy)
    return point, (vx, vy, vz)


def triple_points(functions):
    """Points where three functions are equal."""
    cones = [function for function in functions if function[0] == CONE]
    reference = cones[0] if cones else functions[0]
    rows = [row(function, reference) for function in functions if function is not reference]
    line = meet(*rows)
    if line is None:
        return []
    (px, py, pz), (vx, vy, vz) = line
    if not cones:
        # rho is the plane value, so every point of the line solves the third equation
        a, b, c, d = row(reference, None)
        slope = a * vx + b * vy + c * vz
        if abs(slope) <= 1e-12 * math.sqrt(vx * vx + vy * vy + vz * vz):
            return []
        steps = [(d - a * px - b * py - c * pz) / slope]
    else:
        _, qx, qy = reference
        steps = roots(vx * vx + vy * vy - vz * vz, 2 * ((px - qx) * vx + (py - qy) * vy - pz * vz),
                      (px - qx) ** 2 + (py - qy) ** 2 - pz * pz)
    return [(px + s * vx, py + s * vy) for s in steps if pz + s * vz >= -EPSILON_NM]


def edge_points(first, second, x0, y0, dx, dy):
    """Parameters t in [0, 1] where two functions are equal at (x0 + t dx, y0 + t dy)."""
    if first[0] == CONE and second[0] == PLANE:
        first, second = second, first
    if first[0] == PLANE and second[0] == PLANE:
        slope = (first[1] - second[1]) * dx + (first[2] - second[2]) * dy
        found = [] if slope == 0 else [(value(second, x0, y0) - value(first, x0, y0)) / slope]
    elif first[0] == PLANE:
        start, slope = value(first, x0, y0), first[1] * dx + first[2] * dy
        ox, oy = x0 - second[1], y0 - second[2]
        found = [t for t in roots(slope * slope - dx * dx - dy * dy, 2 * (start * slope - ox * dx - oy * dy),
                                  start * start - ox * ox - oy * oy) if start + slope * t >= -EPSILON_NM]
    else:
        slope = 2 * ((second[1] - first[1]) * dx + (second[2] - first[2]) * dy)
        ox, oy, px, py = x0 - first[1], y0 - first[2], x0 - second[1], y0 - second[2]
        found = [] if slope == 0 else [(px * px + py * py - ox * ox - oy * oy) / slope]
    return [t for t in found if 0 <= t <= 1]


def envelope_peak(cell, functions):
    """Highest point over a convex cell of the lower envelope of planes and cones.

    The envelope is a minimum of convex functions, so it peaks at a cell vertex, where two
    functions cross on a cell edge, or inside where three are equal. The cell is moved to
    the origin first to keep the squares of the cone equations small.
    """
    ox, oy = cell[0]
    local = [(x - ox, y - oy) for x, y in cell]
    moved = [(PLANE, f[1], f[2], f[3] + f[1] * ox + f[2] * oy) if f[0] == PLANE else (CONE, f[1] - ox, f[2] - oy)
             for f in functions]

    candidates = list(local)
    for i in range(len(local)):
        (x0, y0), (x1, y1) = local[i - 1], local[i]
        for first, second in itertools.combinations(moved, 2):
            candidates += [(x0 + t * (x1 - x0), y0 + t * (y1 - y0))
                           for t in edge_points(first, second, x0, y0, x1 - x0, y1 - y0)]
    if len(local) > 2:
        for three in itertools.combinations(moved, 3):
            candidates += [point for point in triple_points(three) if inside(local, *point, EPSILON_NM)]

    peak, (x, y) = max((min(value(function, *point) for function in moved), point) for point in candidates)
    return peak, (x + ox, y + oy)


# FARTHEST POINT

def area_worst(cells, pieces, tolerance_nm=TOLERANCE_NM):
    """Largest distance to the nearest tie edge over convex cells, with the point where it occurs.

    Branch and bound: every point taken is a real point of the area, so its distance is a
    lower bound on the worst, and a cell is split only while a bound on its own highest
    distance lies above the worst found by more than the tolerance. Over a cell that lies
    in one part of every nearby edge's neighbourhood the distance is exactly a lower
    envelope of planes and cones, whose peak is found in closed form, so cells are split
    along those part boundaries rather than down to the tolerance.
    """
    best, where = -math.inf, None
    stack = [(cell, pieces) for cell in cells]
    while stack:
        cell, pieces = stack.pop()
        if not cell:
            continue

        # vertex distances
        table = [[piece.distance(x, y) for piece in pieces] for x, y in cell]
        values = [min(distances) for distances in table]
        for point, distance in zip(cell, values):
            if distance > best:
                best, where = distance, point
        xs, ys = [x for x, _ in cell], [y for _, y in cell]
        width, height = max(xs) - min(xs), max(ys) - min(ys)
        bound = min(min(values) + math.hypot(width, height), min(max(column) for column in zip(*table)))
        if bound <= best + tolerance_nm:
            continue

        # envelope of the nearby edges
        near = [piece for piece in pieces if gap(piece, cell) <= bound]
        functions, split = [], None
        for piece in near:
            forms, line = piece.form(cell)
            functions += [function for function in forms if function not in functions]
            split = split or line
        if len(functions) <= ENVELOPE_FUNCTIONS:
            peak, point = envelope_peak(cell, functions)
            distance = min(piece.distance(*point) for piece in near)
            if distance > best:
                best, where = distance, point
            bound = min(bound, peak)
            if bound <= best + tolerance_nm:
                continue

        # split along a part boundary, or in halves
        halves = (clip(cell, *split), clip(cell, *(-term for term in split))) if split else ((), ())
        if not all(halves):
            if width >= height:
                middle = (max(xs) + min(xs)) / 2
                halves = clip(cell, 1, 0, -middle), clip(cell, -1, 0, middle)
            else:
                middle = (max(ys) + min(ys)) / 2
                halves = clip(cell, 0, 1, -middle), clip(cell, 0, -1, middle)
        stack.extend((half, near) for half in halves)
    return best, where


def polygon_points(points, scale):
    return [(point.x * scale, point.y * scale) for point in points]


def tie_segments(ties, scale):
    segments = []
    for polygon in ties.each():
        for edge in polygon.each_edge():
            segments.append(Segment(edge.p1.x * scale, edge.p1.y * scale, edge.p2.x * scale, edge.p2.y * scale))
    return segments


def measure(area, segments, scale):
    """Worst distance in nm of one N+ polygon and its place."""
    box = area.bbox()
    left, bottom, right, top = box.left * scale, box.bottom * scale, box.right * scale, box.top * scale
    centre_x, centre_y = (left + right) / 2, (bottom + top) / 2
    reach = min(segment.distance(centre_x, centre_y) for segment in segments)
    reach += max(math.hypot(x - centre_x, y - centre_y) for x, y in polygon_points(area.each_point_hull(), scale))

    # tie edges whose bounding box comes within reach of the area's
    pieces = []
    for segment in segments:
        gap_x = max(0.0, min(segment.ax, segment.bx) - right, left - max(segment.ax, segment.bx))
        gap_y = max(0.0, min(segment.ay, segment.by) - top, bottom - max(segment.ay, segment.by))
        if math.hypot(gap_x, gap_y) <= reach:
            pieces.append(segment)
    cells = [polygon_points(piece.each_point(), scale) for piece in area.decompose_trapezoids()]
    return area_worst(cells, pieces)


# CHECK

def place(point_nm):
    return f"({point_nm[0] / units.NM_PER_UM:.3f}, {point_nm[1] / units.NM_PER_UM:.3f}) um"


def check(gds_path, cell=None, limit_um=LIMIT_UM):
    layout, top = read_layout(gds_path, cell)
    nplus, ties = derive(layout, top)
    areas, tie_count = nplus.count(), ties.count()
    if not areas:
        return Report(True, None, None, 0, tie_count, [f"no N+ Activ in the p-well of {top.name}"], top.name)
    if not tie_count:
        return Report(False, None, None, areas, 0,
                      [f"{areas} N+ Activ areas in the p-well of {top.name} and no pSD tie"], top.name)

    # The kit deck flags an N+ polygon only when no part of it comes within reach of a tie
    # sized in 0.5 um octagonal steps. We take the Euclidean distance of every point, as the
    # rule is worded, so a long N+ area partly past the limit fails here and passes there.
    scale = layout.dbu * units.NM_PER_UM
    segments = tie_segments(ties, scale)
    results = sorted((measure(area, segments, scale) for area in nplus.each()), key=lambda result: -result[0])
    worst_nm, where_nm = results[0]

    # A float margin far below the tolerance keeps an exact 20 um on the passing side.
    limit_nm = limit_um * units.NM_PER_UM
    beyond = [(distance, point) for distance, point in results if distance > limit_nm + 1e-6]
    messages = [f"N+ Activ at {place(point)} is {distance / units.NM_PER_UM:.3f} um from the nearest pSD tie, "
                f"limit {limit_um:g} um" for distance, point in beyond[:LISTED_AREAS]]
    if len(beyond) > LISTED_AREAS:
        messages.append(f"{len(beyond) - LISTED_AREAS} more N+ Activ areas past the limit")
    where = (where_nm[0] / units.NM_PER_UM, where_nm[1] / units.NM_PER_UM)
    return Report(not beyond, worst_nm / units.NM_PER_UM, where, areas, tie_count, messages, top.name)


# COMMAND LINE

def format_report(gds_path, report, limit_um=LIMIT_UM):
    state = "ok  " if report.ok else "FAIL"
    if report.worst_um is None:
        summary = f"worst none, {report.areas} N+ areas, {report.ties} ties"
    else:
        x, y = report.where
        summary = (f"worst {report.worst_um:.3f} um at ({x:.3f}, {y:.3f}) um, limit {limit_um:g} um, "
                   f"{report.areas} N+ areas, {report.ties} ties")
    line = f"{gds_path}: {state} {report.cell} {summary}"
    return "\n".join([line] + [f"  {message}" for message in report.messages])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gilvar.checks.latchup")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell")
    parser.add_argument("--limit-um", type=float, default=LIMIT_UM)
    arguments = parser.parse_args(argv)

    failed, worsts = 0, []
    for gds_path in arguments.gds:
        try:
            report = check(gds_path, arguments.cell, arguments.limit_um)
        except LatchupError as error:
            print(f"{gds_path}: FAIL {error}")
            failed += 1
            continue
        print(format_report(gds_path, report, arguments.limit_um))
        failed += not report.ok
        if report.worst_um is not None:
            worsts.append(report.worst_um)

    worst = f"{max(worsts):.3f} um" if worsts else "none"
    verdict = "FAIL" if failed else "PASS"
    print(f"latchup: {verdict} {len(arguments.gds)} files, {failed} failed, worst {worst}, "
          f"limit {arguments.limit_um:g} um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
