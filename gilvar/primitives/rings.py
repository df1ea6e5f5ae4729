import math
from dataclasses import dataclass

from gilvar import tech
from gilvar.engine import NAME, Primitive, refuse
from gilvar.units import GRID_NM, snap

CONTACT = 160
CONTACT_SPACE = 180
CONTACT_ENCLOSURE = 70
MIN_WIDTH_UM = 0.6
TIE_IMPLANT_MARGIN = 100          # pSD beyond the tie's Activ
WELL_MARGIN = 700                 # NWell beyond the ntap's Activ, each side
MIN_WELL_UM = 1.0                 # nBuLay width (NBL.a)
MIN_HOLE = {"tie": 700,           # pSD hole of 0.5 x 0.5 um: pSD.b space 0.31 um, pSD.l enclosed area 0.25 um2
            "isolation": 2900}    # nBuLay hole of 1.5 um: NBL.b space 1.5 um; under it the wells close the hole


def annulus(canvas, layer, inner, width):
    """Four overlapping boxes around inner = (left, bottom, right, top) nm."""
    left, bottom, right, top = inner
    canvas.box(layer, left - width, bottom - width, right + width, bottom)
    canvas.box(layer, left - width, top, right + width, top + width)
    canvas.box(layer, left - width, bottom - width, left, top + width)
    canvas.box(layer, right, bottom - width, right + width, top + width)


def side_stops(length, pitch):
    """Contact positions along one side of the centre line, 0 to length nm on the grid, or None.

    The fewest contacts whose every step is at most pitch and whose every space keeps Cnt.b.
    """
    least = CONTACT + CONTACT_SPACE
    for steps in range(max(1, math.ceil(length / pitch)), length // least + 1):
        stops = [snap(length * step / steps) for step in range(steps + 1)]
        gaps = [after - before for before, after in zip(stops, stops[1:])]
        if least <= min(gaps) and max(gaps) <= pitch:
            return stops
    return None


def side_lengths(inner, width):
    half = width // 2 // GRID_NM * GRID_NM
    return (inner[2] - inner[0] + 2 * half, inner[3] - inner[1] + 2 * half)


def least_pitch(inner, width):
    """The smallest contact pitch, nm on the grid, that both side lengths of a ring can be split by."""
    pitch = CONTACT + CONTACT_SPACE
    while any(side_stops(length, pitch) is None for length in side_lengths(inner, width)):
        pitch += GRID_NM
    return pitch


def contact_centres(inner, width, pitch):
    """Contact centres on the centre line of an annulus (on the grid), a corner each and no gap over pitch along every side."""
    half = width // 2 // GRID_NM * GRID_NM
    left, bottom, right, top = inner[0] - half, inner[1] - half, inner[2] + half, inner[3] + half
    centres = set()
    for start, end in (((left, bottom), (right, bottom)), ((right, bottom), (right, top)),
                       ((right, top), (left, top)), ((left, top), (left, bottom))):
        length = abs(end[0] - start[0]) + abs(end[1] - start[1])
        stops = side_stops(length, pitch)
        if stops is None:
            raise ValueError(f"no contact row of pitch {pitch} nm fits a side of {length} nm")
        dx, dy = (end[0] > start[0]) - (end[0] < start[0]), (end[1] > start[1]) - (end[1] < start[1])
        centres.update((start[0] + dx * stop, start[1] + dy * stop) for stop in stops)
    return sorted(centres)


def draw_ring(canvas, kind, inner, width, pitch, net):
    """A tie ring (ptap) or an isolation ring (NWell over nBuLay with an ntap) whose Activ starts at inner; returns its outer box."""
    if kind == "tie":
        annulus(canvas, tech.ACTIV, inner, width)
        grown = (inner[0] + TIE_IMPLANT_MARGIN, inner[1] + TIE_IMPLANT_MARGIN, inner[2] - TIE_IMPLANT_MARGIN, inner[3] - TIE_IMPLANT_MARGIN)
        annulus(canvas, tech.PSD, grown, width + 2 * TIE_IMPLANT_MARGIN)
        outer_edge = width + TIE_IMPLANT_MARGIN
    else:
        annulus(canvas, tech.ACTIV, inner, width)
        well = (inner[0] + WELL_MARGIN, inner[1] + WELL_MARGIN, inner[2] - WELL_MARGIN, inner[3] - WELL_MARGIN)
        annulus(canvas, tech.NWELL, well, width + 2 * WELL_MARGIN)
        annulus(canvas, tech.NBULAY, well, width + 2 * WELL_MARGIN)
        outer_edge = width + WELL_MARGIN
    annulus(canvas, tech.METAL1, inner, width)
    half = CONTACT // 2
    for x, y in contact_centres(inner, width, pitch):
        canvas.box(tech.CONT, x - half, y - half, x + half, y + half)
    return (inner[0] - outer_edge, inner[1] - outer_edge, inner[2] + outer_edge, inner[3] + outer_edge)


def hole_problem(kind, inner):
    """Why a ring of this kind can't have this inner box (nm), or None."""
    least = MIN_HOLE[kind]
    if min(inner[2] - inner[0], inner[3] - inner[1]) < least:
        return f"a hole at least {least / 1000:g} um on each side for a {kind} ring"
    return None


def pitch_problem(inner, width, pitch):
    """Why no contact row of this pitch (nm) fits the sides of a ring, or None."""
    least = least_pitch(inner, width)
    if pitch < least:
        sides = " and ".join(f"{length / 1000:g}" for length in side_lengths(inner, width))
        return f"at least {least / 1000:g} um for centre-line sides of {sides} um, so that every space keeps Cnt.b"
    return None


def ring_problems(width, pitch):
    found = []
    if not isinstance(width, (int, float)) or width < MIN_WIDTH_UM - 1e-9 or round(width * 1000) % GRID_NM:
        found.append(("width", width, f"at least {MIN_WIDTH_UM} um on the {GRID_NM} nm grid"))
    least = (CONTACT + CONTACT_SPACE) / 1000
    if not isinstance(pitch, (int, float)) or pitch < least - 1e-9 or round(pitch * 1000) % GRID_NM:
        found.append(("pitch", pitch, f"at least {least:g} um (contact and space) on the {GRID_NM} nm grid"))
    return found


@dataclass(frozen=True)
class Ring(Primitive):
    inner: tuple = (0.0, 0.0, 10.0, 10.0)   # um, the box the ring's Activ surrounds
    width: float = MIN_WIDTH_UM
    pitch: float = 0.5
    net: str = "VSS"

    kind = "tie"

    @property
    def ports(self):
        return (self.net,)

    def validate(self):
        for parameter, value, legal in ring_problems(self.width, self.pitch):
            refuse(parameter, value, legal)
        box = self.inner
        if not (isinstance(box, tuple) and len(box) == 4 and all(isinstance(value, (int, float)) for value in box)
                and box[2] > box[0] and box[3] > box[1] and not any(round(value * 1000) % GRID_NM for value in box)):
            refuse("inner", box, f"(left, bottom, right, top) in um on the {GRID_NM} nm grid, right of left and above bottom")
        if not isinstance(self.net, str) or not NAME.fullmatch(self.net.lower()):
            refuse("net", self.net, "a net name")
        hole = hole_problem(self.kind, self.inner_nm())
        if hole:
            refuse("inner", box, hole)
        spaced = pitch_problem(self.inner_nm(), round(self.width * 1000), round(self.pitch * 1000))
        if spaced:
            refuse("pitch", self.pitch, spaced)

    @classmethod
    def around(cls, name, box, gap=1.0, **parameters):
        """A ring whose Activ starts gap um outside box, the (left, bottom, right, top) um of the cell it guards."""
        left, bottom, right, top = box
        inner = tuple(round(value, 3) for value in (left - gap, bottom - gap, right + gap, top + gap))
        return cls(name, inner=inner, **parameters)

    def devices(self):
        return []

    def inner_nm(self):
        return tuple(round(value * 1000) for value in self.inner)

    def route(self, canvas):
        width = round(self.width * 1000)
        draw_ring(canvas, self.kind, self.inner_nm(), width, round(self.pitch * 1000), self.net)
        left, bottom = self.inner_nm()[:2]
        canvas.label(tech.METAL1, self.net, left - width // 2, bottom - width // 2)

    def statements(self, shift=(0, 0)):
        """What the rings check is told, in the drawn cell's um: the ring's hole and its outer box."""
        width = round(self.width * 1000)
        margin = TIE_IMPLANT_MARGIN if self.kind == "tie" else WELL_MARGIN
        inner = self.inner_nm()
        return [ring_statement(self.name, self.kind, self.net, self.pitch, grow(inner, -margin), grow(inner, width + margin), shift)]


@dataclass(frozen=True)
class TieRing(Ring):
    kind = "tie"


@dataclass(frozen=True)
class IsolationRing(Ring):
    net: str = "VDD"

    kind = "isolation"


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def nested_boxes(core, gap, tie_width, spacing):
    """Activ inner boxes, nm, of a tie ring gap beyond core and of an isolation ring spacing beyond the tie ring's pSD."""
    tie_inner = grow(core, gap)
    return tie_inner, grow(tie_inner, tie_width + TIE_IMPLANT_MARGIN + spacing + WELL_MARGIN)


def contact_pitch(inner, width, pitch=500):
    """pitch, nm, or the least pitch that the ring's sides allow where that is larger."""
    return max(pitch, least_pitch(inner, width))


def ring_statement(name, kind, net, pitch, guarded, outer, shift):
    """A rings check statement from nm boxes before the cell was moved by shift."""
    def um(box):
        return [(box[0] + shift[0]) / 1000, (box[1] + shift[1]) / 1000, (box[2] + shift[0]) / 1000, (box[3] + shift[1]) / 1000]
    return {"name": name, "kind": kind, "net": net, "pitch": pitch, "guarded": um(guarded), "outer": um(outer)}
