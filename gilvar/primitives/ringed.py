from dataclasses import dataclass

import klayout.db as db

from gilvar import tech
from gilvar.engine import Primitive, refuse
from gilvar.primitives.hbt_pair import HbtPair
from gilvar.primitives.rings import (TIE_IMPLANT_MARGIN, WELL_MARGIN, draw_ring, grow, nested_boxes, pitch_problem,
                                     ring_problems, ring_statement)


@dataclass(frozen=True)
class InnerPair(HbtPair):
    """The pair of a RingedHbtPair, without a tie of its own; its substrate is labelled by the ring around it."""
    tie: bool = False

    ports = ("CA", "CB", "BA", "BB", "E")
    untied = True


@dataclass(frozen=True)
class RingedHbtPair(Primitive):
    """An HbtPair inside a tie ring (VSS) inside an isolation ring (VDD)."""
    units: int = 4
    pattern: str = "ABBA/BAAB"
    gap: float = 1.0              # pair's box to the tie ring's Activ
    spacing: float = 1.0          # tie ring's pSD to the isolation ring's NWell
    tie_width: float = 0.6
    isolation_width: float = 0.6  # the ntap's Activ
    pitch: float = 0.5

    ports = ("CA", "CB", "BA", "BB", "E", "VSS", "VDD")

    def validate(self):
        self.pair()
        for width in (self.tie_width, self.isolation_width):
            for parameter, value, legal in ring_problems(width, self.pitch):
                refuse(parameter, value, legal)
        for name in ("gap", "spacing"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or value < 0.5 or round(value * 1000) % 5:
                refuse(name, value, "at least 0.5 um on the 5 nm grid")
        pitch = round(self.pitch * 1000)
        for inner, width in zip(self.boxes(self.pair_box()), (self.tie_width, self.isolation_width)):
            spaced = pitch_problem(inner, round(width * 1000), pitch)
            if spaced:
                refuse("pitch", self.pitch, spaced)

    def pair(self):
        return InnerPair(self.name, units=self.units, pattern=self.pattern)

    def pair_box(self):
        """The box of the pair alone, nm, where route draws it."""
        layout = db.Layout()
        layout.dbu = 0.001
        cell, (dx, dy) = self.pair().drawn(layout)
        box = cell.bbox()
        return (box.left - dx, box.bottom - dy, box.right - dx, box.top - dy)

    @property
    def unit_pitch(self):
        return self.pair().unit_pitch

    @property
    def row_pitch(self):
        return self.pair().row_pitch

    def devices(self):
        return self.pair().devices()

    def boxes(self, pair_box):
        """Activ inner boxes of the tie ring and the isolation ring around the pair's box, nm."""
        return nested_boxes(pair_box, round(self.gap * 1000), round(self.tie_width * 1000), round(self.spacing * 1000))

    def route(self, canvas):
        self.pair().route(canvas)
        box = canvas.cell.bbox()
        tie_inner, isolation_inner = self.boxes((box.left, box.bottom, box.right, box.top))
        pitch = round(self.pitch * 1000)
        tie_width, isolation_width = round(self.tie_width * 1000), round(self.isolation_width * 1000)
        draw_ring(canvas, "tie", tie_inner, tie_width, pitch, "VSS")
        draw_ring(canvas, "isolation", isolation_inner, isolation_width, pitch, "VDD")
        canvas.label(tech.METAL1, "VSS", tie_inner[0] - tie_width // 2, tie_inner[1] - tie_width // 2)
        canvas.label(tech.METAL1, "VDD", isolation_inner[0] - isolation_width // 2, isolation_inner[1] - isolation_width // 2)

    def statements(self, shift=(0, 0)):
        """Rings check statements: the tie ring guards the pair, the isolation ring guards the tie ring."""
        pair_box = self.pair_box()
        tie_inner, isolation_inner = self.boxes(pair_box)
        tie_outer = grow(tie_inner, round(self.tie_width * 1000) + TIE_IMPLANT_MARGIN)
        isolation_outer = grow(isolation_inner, round(self.isolation_width * 1000) + WELL_MARGIN)
        return [ring_statement(f"{self.name}_tie", "tie", "VSS", self.pitch, pair_box, tie_outer, shift),
                ring_statement(f"{self.name}_isolation", "isolation", "VDD", self.pitch, tie_outer, isolation_outer, shift)]
