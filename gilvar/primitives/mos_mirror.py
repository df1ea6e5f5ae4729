from dataclasses import dataclass

from gilvar import mos, routing, tech
from gilvar import pattern as patterns
from gilvar.engine import Primitive, refuse
from gilvar.mos import UnitNets
from gilvar.placement import place

TIE_HEIGHT = 700
TIE_GAP = 400


@dataclass(frozen=True)
class MosMirror(Primitive):
    w: float = 2.0                 # unit width over all its fingers, um
    l: float = 1.0
    ng: int = 2
    reference_units: int = 2
    output_units: int = 8
    dummies: int = 1               # per end
    pattern: str = "DOOROOOOROOD"

    ports = ("IREF", "GATE", "IOUT", "VSS")
    model = "sg13_lv_nmos"

    def validate(self):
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
        if "/" in str(self.pattern):
            found.append("it has more than one row")
        ends = "D" * self.dummies
        text = str(self.pattern)
        if text.count("D") != 2 * self.dummies or not (text.startswith(ends) and text.endswith(ends)):
            found.append(f"it must hold exactly {self.dummies} dummies (D) at each end")
        if found:
            refuse("pattern", self.pattern, f"one row of {self.reference_units} R and {self.output_units} O units with "
                   f"{self.dummies} D at each end, R and O sharing a centroid ({'; '.join(found)})")

    @property
    def ratio(self):
        return self.output_units / self.reference_units

    def nets(self):
        return {"R": UnitNets("IREF", "GATE", "VSS", "VSS"), "O": UnitNets("IOUT", "GATE", "VSS", "VSS"),
                "D": UnitNets("VSS", "VSS", "VSS", "VSS")}

    def devices(self):
        pitch = mos.unit_width(self.model, self.w, self.l, self.ng) + mos.UNIT_GAP
        nets, devices, counts = self.nets(), [], {}
        for slot in place(self.pattern, pitch, 0):
            counts[slot.side] = counts.get(slot.side, 0) + 1
            devices.append(mos.unit_device(f"{slot.side}{counts[slot.side]}", self.model, nets[slot.side],
                                           self.w, self.l, self.ng, x=slot.x))
        return devices

    def route(self, canvas):
        devices = self.devices()
        terminals = []
        for device, cell in zip(devices, canvas.placed):
            terminals += mos.draw_unit(canvas, device, cell)
        activ = canvas.cell.bbox_per_layer(canvas.layer(tech.ACTIV))
        top = max(terminal.y for terminal in terminals)
        left, right = activ.left, activ.right

        # SUBSTRATE TIE
        # One ptap strip under the whole row keeps every N+ area within the LU.b distance of a tie.
        bottom = activ.bottom + mos.LANDING[0] - TIE_GAP - TIE_HEIGHT
        terminals.append(routing.tie_strip(canvas, left, right, bottom + TIE_HEIGHT, TIE_HEIGHT))

        tracks = routing.route(canvas, terminals, left, right, top, bottom)
        for port in self.ports:
            start, y, _ = tracks[port][0]
            canvas.label(tech.METAL3, port, start + 100, y)
