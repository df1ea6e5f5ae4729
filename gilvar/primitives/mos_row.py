from dataclasses import dataclass

from gilvar import mos, tech
from gilvar.engine import NAME, Primitive, refuse
from gilvar.mos import UnitNets


@dataclass(frozen=True)
class RowDevice:
    name: str
    w: float                       # over all fingers, um
    l: float
    ng: int
    drain: str
    gate: str
    source: str


@dataclass(frozen=True)
class MosRow(Primitive):
    row: tuple = (RowDevice("tail", 4.0, 0.13, 2, "TAIL", "CLK", "VSS"),)
    dummies: int = 1               # at each end, each one finger of the device beside it
    model: str = "sg13_lv_nmos"

    @property
    def bulk(self):
        return mos.SUPPLY[self.model]

    @property
    def ports(self):
        found = []
        for device in self.row:
            for net in (device.drain, device.gate, device.source):
                if net not in found and net != self.bulk:
                    found.append(net)
        return tuple(found) + (self.bulk,)

    def validate(self):
        if self.model not in mos.PCELLS:
            refuse("model", self.model, " or ".join(mos.PCELLS))
        if not isinstance(self.row, tuple) or not self.row or not all(isinstance(device, RowDevice) for device in self.row):
            refuse("row", self.row, "a non-empty tuple of RowDevice")
        if not isinstance(self.dummies, int) or not 0 <= self.dummies <= 4:
            refuse("dummies", self.dummies, "0 to 4 a end")
        names = [device.name for device in self.row]
        for device in self.row:
            if not isinstance(device.name, str) or not NAME.fullmatch(device.name) or names.count(device.name) > 1 \
                    or device.name.startswith("dummy"):
                refuse("row", device.name, "device names that are distinct lower-case identifiers, none starting with dummy")
            problem = mos.finger_problem(device.w, device.l, device.ng)
            if problem:
                refuse(f"row {device.name} w, l, ng", (device.w, device.l, device.ng), f"a unit the kit's PCell draws ({problem})")
            for net in (device.drain, device.gate, device.source):
                if not isinstance(net, str) or not NAME.fullmatch(net.lower()):
                    refuse(f"row {device.name} nets", net, "net names")

    def devices(self):
        bulk = self.bulk
        dummy = UnitNets(bulk, bulk, bulk, bulk)
        ends = [("dummy_left", self.row[0])] * self.dummies
        placed = ends + [(device.name, device) for device in self.row] + [("dummy_right", self.row[-1])] * self.dummies
        devices, count = [], {}
        for name, device in placed:
            nets = dummy if name.startswith("dummy") else UnitNets(device.drain, device.gate, device.source, bulk)
            count[name] = count.get(name, 0) + 1
            label = f"{name}{count[name]}" if name.startswith("dummy") else name
            # A dummy is one finger of its neighbour's width and length.
            w, ng = (round(device.w / device.ng, 3), 1) if name.startswith("dummy") else (device.w, device.ng)
            devices.append(mos.unit_device(label, self.model, nets, w, device.l, ng))
        return mos.strip(devices)

    def route(self, canvas):
        tracks = mos.draw(canvas, self.devices(), self.model, local=set(self.ports) - {self.bulk})
        for port in self.ports:
            start, y, _ = tracks[port][0]
            canvas.label(tech.METAL3, port, start + 100, y)
