from dataclasses import dataclass

import klayout.db as db

from gilvar import tech
from gilvar.engine import Primitive, refuse
from gilvar.units import GRID_NM

# Route layer: (its pair, the cut up, the layer above for the shield strap, min width, min space) in nm
LAYERS = {
    "Metal2": (tech.METAL2, tech.VIA2, tech.METAL3, 200, 210),
    "Metal3": (tech.METAL3, tech.VIA3, tech.METAL4, 200, 210),
    "Metal4": (tech.METAL4, tech.VIA4, tech.METAL5, 200, 210),
}
WIDE = (390, 240)               # a line wider than 0.39 um keeps 0.24 um beside it
VIA = 190
VIA_ENCLOSURE = 55              # metal beyond the cut on every side
MIN_SHIELD = VIA + 2 * VIA_ENCLOSURE + 10


def straight_least(width, shield_width):
    """Least length in nm of a straight route: route and shield over the least metal area, the shield via's landing."""
    area = max(-(-tech.METAL_MIN_AREA // width), -(-tech.METAL_MIN_AREA // shield_width), VIA + 2 * VIA_ENCLOSURE)
    return -(-area // GRID_NM) * GRID_NM


def nm(value):
    return round(value * 1000)


def path_region(points, width):
    """Union of one rectangle a segment, flush at both ends and square at every bend, nm."""
    half = width // 2
    region = db.Region()
    last = len(points) - 2
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
        back = half if index > 0 else 0
        ahead = half if index < last else 0
        if x1 == x2:
            low, high = (y1 - back, y2 + ahead) if y2 > y1 else (y2 - ahead, y1 + back)
            region.insert(db.Box(x1 - half, low, x1 + half, high))
        else:
            low, high = (x1 - back, x2 + ahead) if x2 > x1 else (x2 - ahead, x1 + back)
            region.insert(db.Box(low, y1 - half, high, y1 + half))
    return region.merged()


def end_cut(end, before, reach, across):
    """The box beyond a flush end at end, whose last segment comes from before."""
    (x, y), (px, py) = end, before
    if x == px:
        return db.Box(x - across, y, x + across, y + reach) if y > py else db.Box(x - across, y - reach, x + across, y)
    return db.Box(x, y - across, x + reach, y + across) if x > px else db.Box(x - reach, y - across, x, y + across)


def inward(end, before, distance):
    """The point distance back from end along its segment."""
    (x, y), (px, py) = end, before
    step = lambda a, b: 0 if a == b else (distance if b > a else -distance)
    return x + step(x, px), y + step(y, py)


@dataclass(frozen=True)
class DiffRoute(Primitive):
    points: tuple = ((2.0, 0.0), (2.0, 10.0))     # um, the P half from its start to its end
    axis: float = 0.0                               # um, the vertical axis that mirrors P onto N
    layer: str = "Metal3"
    width: float = 0.4
    gap: float = 0.3                                # route to shield
    shield_width: float = 0.4
    strap: str = "start"                            # the end whose shield vias meet the VSS strap above

    # One port a half: signoff's extraction refuses two ports on one net, and a half's LEF pin, its whole
    # route, reaches both of its ends.
    ports = ("P", "N", "VSS")

    def validate(self):
        if self.layer not in LAYERS:
            refuse("layer", self.layer, " or ".join(LAYERS))
        _, _, _, least_width, least_space = LAYERS[self.layer]
        for name, least, step in (("width", least_width, 2 * GRID_NM), ("shield_width", MIN_SHIELD, 2 * GRID_NM),
                                  ("gap", least_space, GRID_NM)):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or nm(value) < least or nm(value) % step or abs(value * 1000 - nm(value)) > 1e-6:
                refuse(name, value, f"at least {least / 1000:g} um in steps of {step} nm")
        wide = max(nm(self.width), nm(self.shield_width)) > WIDE[0]
        if wide and nm(self.gap) < WIDE[1]:
            refuse("gap", self.gap, f"at least {WIDE[1] / 1000:g} um where the route or its shield is wider than "
                   f"{WIDE[0] / 1000:g} um")
        if wide:
            least_space = WIDE[1]
        if self.strap not in ("start", "end"):
            refuse("strap", self.strap, "'start' or 'end'")
        if not isinstance(self.axis, (int, float)) or abs(self.axis * 1000 - nm(self.axis)) > 1e-6 or nm(self.axis) % GRID_NM:
            refuse("axis", self.axis, f"an x in um on the {GRID_NM} nm grid")
        points = self.points
        if not isinstance(points, tuple) or len(points) < 2 or not all(
                isinstance(point, tuple) and len(point) == 2 and all(isinstance(value, (int, float)) for value in point)
                for point in points):
            refuse("points", points, "a tuple of two or more (x, y) points in um")
        if any(abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % GRID_NM for point in points for value in point):
            refuse("points", points, f"points on the {GRID_NM} nm grid")
        grid = self.points_nm()
        for (x1, y1), (x2, y2) in zip(grid, grid[1:]):
            if (x1 != x2) == (y1 != y2):
                refuse("points", points, "Manhattan segments of non-zero length, one coordinate changing at a time")
        for (x1, y1), (x2, y2), (x3, y3) in zip(grid, grid[1:], grid[2:]):
            if (x1 == x2 == x3) or (y1 == y2 == y3):
                refuse("points", points, "a bend at every inner point, not a straight or a turn back")
        axis = nm(self.axis)
        reach = nm(self.width) // 2 + nm(self.gap) + nm(self.shield_width)
        if len(grid) == 2:
            least = straight_least(nm(self.width), nm(self.shield_width))
            (x1, y1), (x2, y2) = grid
            if abs(x2 - x1) + abs(y2 - y1) < least:
                refuse("points", points, f"a straight route at least {least / 1000:g} um long at width {self.width:g} um "
                       f"and shield {self.shield_width:g} um (the metal's least area under both, a shield via beside the end)")
        # The shield band around a bend must not wrap past a flush end, where it is cut.
        for (x1, y1), (x2, y2) in ((grid[0], grid[1]), (grid[-1], grid[-2])):
            if len(grid) > 2 and abs(x2 - x1) + abs(y2 - y1) < reach + VIA + 2 * VIA_ENCLOSURE:
                refuse("points", points, f"first and last segments at least {(reach + VIA + 2 * VIA_ENCLOSURE) / 1000:g} um "
                       "long (half the width, the gap, the shield and a shield via), where the path bends")
        if any(x <= axis for x, _ in grid) or min(x for x, _ in grid) - reach < axis + least_space / 2:
            refuse("points", points, f"a P half right of the axis at x = {self.axis:g} um, with its shield at least "
                   f"{least_space / 2000:g} um from the axis so that it never meets the N half's")
        # Segments that are not neighbours must leave room for both shields and a space between them.
        keep = nm(self.width) // 2 + nm(self.gap) + nm(self.shield_width) + least_space // 2
        segments = [db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)) for (x1, y1), (x2, y2) in zip(grid, grid[1:])]
        for first in range(len(segments)):
            for second in range(first + 2, len(segments)):
                one, other = segments[first], segments[second]
                if (one.width() == 0) == (other.width() == 0):
                    # parallel: only where they run side by side
                    along = (min(one.top, other.top) - max(one.bottom, other.bottom) if one.width() == 0
                             else min(one.right, other.right) - max(one.left, other.left))
                    apart = abs(one.left - other.left) if one.width() == 0 else abs(one.bottom - other.bottom)
                    close = along > 0 and apart < 2 * keep
                else:
                    close = one.enlarged(keep, keep).overlaps(other.enlarged(keep, keep))
                if close:
                    refuse("points", points, f"segments that keep their shields {least_space / 1000:g} um apart; "
                           f"segments {first + 1} and {second + 1} come too close")

    def points_nm(self):
        return [(nm(x), nm(y)) for x, y in self.points]

    def mirrored(self):
        axis = nm(self.axis)
        return [(2 * axis - x, y) for x, y in self.points_nm()]

    def regions(self):
        """Route, shield and shield-via points of both halves, nm."""
        width, gap, shield_width = nm(self.width), nm(self.gap), nm(self.shield_width)
        route, shield, vias = db.Region(), db.Region(), []
        for points in (self.points_nm(), self.mirrored()):
            path = path_region(points, width)
            band = path.sized(gap + shield_width) - path.sized(gap)
            reach = gap + shield_width + GRID_NM
            across = width // 2 + reach
            for end, before in ((points[0], points[1]), (points[-1], points[-2])):
                band -= db.Region(end_cut(end, before, reach, across))
            route += path
            shield += band
            # SHIELD VIAS
            end, before = (points[0], points[1]) if self.strap == "start" else (points[-1], points[-2])
            x, y = inward(end, before, VIA // 2 + VIA_ENCLOSURE)
            offset = width // 2 + gap + shield_width // 2
            vertical = end[0] == before[0]
            vias += [(x + offset, y), (x - offset, y)] if vertical else [(x, y + offset), (x, y - offset)]
        return route.merged(), shield.merged(), vias

    def devices(self):
        return []

    def route(self, canvas, labels=True):
        pair, cut, above, _, _ = LAYERS[self.layer]
        route, shield, vias = self.regions()
        for region, layer in ((route, pair), (shield, pair)):
            for polygon in region.each():
                for point in polygon.each_point_hull():
                    if point.x % GRID_NM or point.y % GRID_NM:
                        raise ValueError(f"{self.name}: a route corner at {point} nm is off the grid")
                canvas.cell.shapes(canvas.layer(layer)).insert(polygon)

        # SHIELD STRAP
        pad = VIA // 2 + VIA_ENCLOSURE
        for x, y in vias:
            canvas.via(cut, VIA, x, y)
        strap = (min(x for x, _ in vias) - pad, min(y for _, y in vias) - pad,
                 max(x for x, _ in vias) + pad, max(y for _, y in vias) + pad)
        canvas.box(above, *strap)

        # PINS
        for port, points in (("P", self.points_nm()), ("N", self.mirrored())) if labels else ():
            x, y = inward(points[0], points[1], GRID_NM)
            canvas.label(pair, port, x, y)
        if labels:
            canvas.label(above, "VSS", *vias[0])
        return strap
