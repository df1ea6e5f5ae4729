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


def annulus(canvas, layer, inner, width):
    """Four overlapping boxes around inner = (left, bottom, right, top) nm."""
    left, bottom, right, top = inner
    canvas.box(layer, left - width, bottom - width, right + width, bottom)
    canvas.box(layer, left - width, top, right + width, top + width)
    canvas.box(layer, left - width, bottom - width, left, top + width)
    canvas.box(layer, right, bottom - width, right + width, top + width)


def contact_centres(inner, width, pitch):
    """Contact centres on the centre line of an annulus, a corner each and no gap over pitch along every side."""
    half = width // 2
    left, bottom, right, top = inner[0] - half, inner[1] - half, inner[2] + half, inner[3] + half
    centres = set()
    for start, end in (((left, bottom), (right, bottom)), ((right, bottom), (right, top)),
                       ((right, top), (left, top)), ((left, top), (left, bottom))):
        length = abs(end[0] - start[0]) + abs(end[1] - start[1])
        steps = max(1, math.ceil(length / (pitch - GRID_NM)))
        for step in range(steps + 1):
            fraction = step / steps
            centres.add((snap(start[0] + (end[0] - start[0]) * fraction), snap(start[1] + (end[1] - start[1]) * fraction)))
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


def ring_statement(name, kind, net, pitch, guarded, outer, shift):
    """A rings check statement from nm boxes before the cell was moved by shift."""
    def um(box):
        return [(box[0] + shift[0]) / 1000, (box[1] + shift[1]) / 1000, (box[2] + shift[0]) / 1000, (box[3] + shift[1]) / 1000]
    return {"name": name, "kind": kind, "net": net, "pitch": pitch, "guarded": um(guarded), "outer": um(outer)}
