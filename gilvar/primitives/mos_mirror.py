from dataclasses import dataclass

from gilvar import mos
from gilvar import pattern as patterns
from gilvar.engine import refuse
from gilvar.mos import MosUnits, UnitNets


@dataclass(frozen=True)
class MosMirror(MosUnits):
    w: float = 2.0                 # unit width over all its fingers, um
    l: float = 1.0
    ng: int = 2
    reference_units: int = 2
    output_units: int = 8
    dummies: int = 1               # at each end of every row
    pattern: str = "DOOROOOOROOD"
    model: str = "sg13_lv_nmos"

    sides = "RO"

    @property
    def supply(self):
        return self.bulk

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
        found += [problem for problem in [patterns.dummy_problem(self.pattern, self.dummies)] if problem]
        if found:
            refuse("pattern", self.pattern, f"{self.reference_units} R and {self.output_units} O units, one row per slash, "
                   f"with {self.dummies} D at each end of every row, R and O sharing a centroid ({'; '.join(found)})")

    @property
    def ratio(self):
        return self.output_units / self.reference_units

    def nets(self):
        supply = self.supply
        return {"R": UnitNets("IREF", "GATE", supply, supply), "O": UnitNets("IOUT", "GATE", supply, supply),
                "D": UnitNets(supply, supply, supply, supply)}

