from dataclasses import dataclass

from gilvar import mos
from gilvar import pattern as patterns
from gilvar.engine import refuse
from gilvar.mos import MosUnits, UnitNets

PAIR_UNITS = range(2, 17, 2)


def pair_problems(primitive, letters="ABD"):
    """Refusals shared by the matched MOS pairs: model, units, dummies, unit size and pattern."""
    if primitive.model not in mos.PCELLS:
        refuse("model", primitive.model, " or ".join(mos.PCELLS))
    if not isinstance(primitive.units, int) or primitive.units not in PAIR_UNITS:
        refuse("units", primitive.units, "2 to 16 units a side, an even count so that both sides share a centroid")
    if not isinstance(primitive.dummies, int) or not 0 <= primitive.dummies <= 4:
        refuse("dummies", primitive.dummies, "0 to 4 a end")
    problem = mos.finger_problem(primitive.w, primitive.l, primitive.ng)
    if problem:
        refuse("w, l, ng", (primitive.w, primitive.l, primitive.ng), f"a unit the kit's PCell draws ({problem})")
    found = patterns.problems(primitive.pattern, {"A": primitive.units, "B": primitive.units}, letters=letters)
    found += [problem for problem in [patterns.dummy_problem(primitive.pattern, primitive.dummies)] if problem]
    if found:
        refuse("pattern", primitive.pattern, f"{primitive.units} A and {primitive.units} B units, one row per slash, "
               f"with {primitive.dummies} D at each end of every row, A and B sharing a centroid ({'; '.join(found)})")


@dataclass(frozen=True)
class MosPair(MosUnits):
    w: float = 2.0                 # unit width over all its fingers, um
    l: float = 0.13
    ng: int = 2
    units: int = 2                 # per side
    dummies: int = 1               # at each end of every row
    pattern: str = "DABBAD"
    model: str = "sg13_lv_nmos"

    @property
    def ports(self):
        return ("DA", "DB", "GA", "GB", "S", self.bulk)

    def validate(self):
        pair_problems(self)

    def nets(self):
        bulk = self.bulk
        return {"A": UnitNets("DA", "GA", "S", bulk), "B": UnitNets("DB", "GB", "S", bulk),
                "D": UnitNets(bulk, bulk, bulk, bulk)}


@dataclass(frozen=True)
class LatchPair(MosUnits):
    w: float = 2.0
    l: float = 0.13
    ng: int = 1
    units: int = 2
    dummies: int = 1
    pattern: str = "DABBAD"
    model: str = "sg13_lv_nmos"
    sources: str = "separate"      # SA and SB, or "bulk" where both sources sit on the supply

    @property
    def ports(self):
        own = ("SA", "SB") if self.sources == "separate" else ()
        return ("A", "B") + own + (self.bulk,)

    def validate(self):
        pair_problems(self)
        if self.sources not in ("separate", "bulk"):
            refuse("sources", self.sources, "'separate' (ports SA and SB) or 'bulk' (both on the supply)")

    def nets(self):
        bulk = self.bulk
        first, second = ("SA", "SB") if self.sources == "separate" else (bulk, bulk)
        return {"A": UnitNets("A", "B", first, bulk), "B": UnitNets("B", "A", second, bulk),
                "D": UnitNets(bulk, bulk, bulk, bulk)}
