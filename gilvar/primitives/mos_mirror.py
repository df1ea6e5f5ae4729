from dataclasses import dataclass

from gilvar import mos, tech
from gilvar import pattern as patterns
from gilvar.engine import Primitive, refuse
from gilvar.mos import UnitNets


@dataclass(frozen=True)
class MosMirror(Primitive):
    w: float = 2.0                 # unit width over all its fingers, um
    l: float = 1.0
    ng: int = 2
    reference_units: int = 2
    output_units: int = 8
    dummies: int = 1               # at each end of every row
    pattern: str = "DOOROOOOROOD"
    model: str = "sg13_lv_nmos"

    @property
    def supply(self):
        return mos.SUPPLY[self.model]

    @property
    def ports(self):
        return ("IREF", "GATE", "IOUT", self.supply)

    def validate(self):
        if self.model not in mos.PCELLS:
            refuse("model", self.model, " or ".join(mos.PCELLS))
        for name in ("reference_units", "output_units"):
            value = getattr(self, name)
            if not isinstance(value, int) or not 1 <= value <= 32:
                refuse(name, value, "1 to 32 units")
        if not isinstance(self.dummies, int) or not 0 <= self.dummies <= 4:
            refuse("dummies", self.dummies, "0 to 4 a end")
        problem = mos.finger_problem(self.w, self.l, self.ng)
        if problem:
            refuse("w, l, ng", (self.w, self.l, self.ng), f"a unit the kit's PCell draws ({problem})")
        found = patterns.problems(self.pattern, {"R": self.reference_units, "O": self.output_units}, letters="ROD")
        ends = "D" * self.dummies
        rows = patterns.rows(str(self.pattern))
        if sum(row.count("D") for row in rows) != 2 * self.dummies * len(rows) \
                or not all(row.startswith(ends) and row.endswith(ends) for row in rows):
            found.append(f"every row must hold exactly {self.dummies} dummies (D) at each end")
        if found:
            refuse("pattern", self.pattern, f"{self.reference_units} R and {self.output_units} O units, one row per slash, "
                   f"with {self.dummies} D at each end of every row, R and O sharing a centroid ({'; '.join(found)})")

    @property
    def unit_pitch(self):
        return mos.unit_pitch(self.model, self.w, self.l, self.ng)

    @property
    def row_pitch(self):
        """Row to row, nm; None for one row."""
        rows = sorted({device.y for device in self.devices()}, reverse=True)
        return rows[0] - rows[1] if len(rows) > 1 else None

    @property
    def ratio(self):
        return self.output_units / self.reference_units

    def nets(self):
        supply = self.supply
        return {"R": UnitNets("IREF", "GATE", supply, supply), "O": UnitNets("IOUT", "GATE", supply, supply),
                "D": UnitNets(supply, supply, supply, supply)}

    def devices(self):
        return mos.units(self.pattern, self.nets(), self.model, self.w, self.l, self.ng)

    def route(self, canvas):
        tracks = mos.draw(canvas, self.devices(), self.model)
        for port in self.ports:
            start, y, _ = tracks[port][0]
            canvas.label(tech.METAL3, port, start + 100, y)
