from dataclasses import dataclass

from gilvar import pattern as patterns
from gilvar import tech
from gilvar.engine import Device, Primitive, refuse
from gilvar.placement import place

UNITS = (2, 4, 6, 8)

# npn13G2 unit (Nx = 1), nm about the PCell origin
PITCH_X = 5800          # neighbours share the PCell's substrate ring
PITCH_Y = 6210
RING_HALF_WIDTH = 3350  # pSD edge
COLLECTOR_VIA_Y = 1130
COLLECTOR_METAL_BOTTOM = 1010
BASE_VIA_Y = -1140
BASE_METAL_TOP = -1020
EMITTER_METAL1_HALF = 350
EMITTER_METAL2_HALF = 925
EMITTER_METAL1_BAR = (-785, 770)
EMITTER_METAL2_BAR = (-785, 770)

# Routing, nm
STUB_WIDTH = 500
BAR_WIDTH = 500
BARS = {"CA": 1500, "CB": 2400, "BA": -2000, "BB": -2900}   # bottom edge in each row
# A single row has no row above it, so its collector bars stand 0.85 um apart, which halves their coupling.
SINGLE_ROW_BARS = BARS | {"CB": 2850}
STRAP_WIDTH = 500
STRAP_GAP = 600           # from the ring's pSD edge to the first strap
STRAP_PITCH = 1000
TIE_OFFSET = 4500         # from the last unit's origin to the substrate tie
TIE_SIZE = "1u"


@dataclass(frozen=True)
class HbtPair(Primitive):
    units: int = 2
    pattern: str = "ABBA"
    le: float = 0.9
    tie: bool = True          # off only inside RingedHbtPair, whose tie ring ties the substrate

    ports = ("CA", "CB", "BA", "BB", "E", "VSS")
    untied = False            # whether tie = False is legal

    def validate(self):
        if not (self.tie is True or (self.tie is False and self.untied)):
            refuse("tie", self.tie, "True: a pair without its own tie is drawn only inside RingedHbtPair, "
                   "whose tie ring ties the substrate")
        if not isinstance(self.units, int) or self.units not in UNITS:
            refuse("units", self.units, "2, 4, 6 or 8 units per side")
        if self.le != tech.NPN_EMITTER_LENGTH_UM:
            raise ValueError(f"le = {self.le!r} um is refused: the kit's npn13G2 model ignores le and always simulates "
                             f"{tech.NPN_EMITTER_LENGTH_UM} um, so only le = {tech.NPN_EMITTER_LENGTH_UM} is legal "
                             "(emitter length is counted in units)")
        found = patterns.problems(self.pattern, {"A": self.units, "B": self.units}, letters="AB")
        if found:
            refuse("pattern", self.pattern, f"a pattern with {self.units} A and {self.units} B units whose sides share a "
                   f"centroid, one row per slash ({'; '.join(found)})")

    unit_pitch = PITCH_X
    row_pitch = PITCH_Y

    def devices(self):
        devices, counts = [], {"A": 0, "B": 0}
        for slot in place(self.pattern, PITCH_X, PITCH_Y):
            counts[slot.side] += 1
            devices.append(Device(
                name=f"{slot.side}{counts[slot.side]}", subcircuit="npn13G2",
                nets=(f"C{slot.side}", f"B{slot.side}", "E", "VSS"),
                sizes=(("Nx", "1"), ("le", f"{self.le:g}u"), ("we", f"{tech.NPN_EMITTER_WIDTH_UM:g}u")),
                pcell="npn13G2", pcell_params=(("Nx", 1),), x=slot.x, y=slot.y))
        return devices

    def route(self, canvas):
        devices = self.devices()
        left = min(device.x for device in devices)
        right = max(device.x for device in devices)
        rows = sorted({device.y for device in devices}, reverse=True)
        stacked = len(rows) > 1
        bars = BARS if stacked else SINGLE_ROW_BARS
        strap = {"CA": left - RING_HALF_WIDTH - STRAP_GAP, "BA": left - RING_HALF_WIDTH - STRAP_GAP - STRAP_PITCH,
                 "CB": right + RING_HALF_WIDTH + STRAP_GAP, "BB": right + RING_HALF_WIDTH + STRAP_GAP + STRAP_PITCH,
                 "E": right + RING_HALF_WIDTH + STRAP_GAP + 2 * STRAP_PITCH}
        half = STRAP_WIDTH // 2

        # EMITTER BARS
        for y in rows:
            bottom, top = EMITTER_METAL1_BAR
            canvas.box(tech.METAL1, left - EMITTER_METAL1_HALF, y + bottom, right + EMITTER_METAL1_HALF, y + top)
            bottom, top = EMITTER_METAL2_BAR
            end = strap["E"] + half if stacked else right + EMITTER_METAL2_HALF
            canvas.box(tech.METAL2, left - EMITTER_METAL2_HALF, y + bottom, end, y + top)

        # COLLECTOR AND BASE BARS
        for y in rows:
            for net, bottom in bars.items():
                start, end = left - EMITTER_METAL2_HALF, right + EMITTER_METAL2_HALF
                if stacked and net.endswith("A"):
                    start = strap[net] - half
                if stacked and net.endswith("B"):
                    end = strap[net] + half
                canvas.box(tech.METAL3, start, y + bottom, end, y + bottom + BAR_WIDTH)

        # STUBS
        for device in devices:
            collector, base = device.nets[0], device.nets[1]
            x, y = device.x, device.y
            collector_bar = y + bars[collector]
            canvas.box(tech.METAL2, x - STUB_WIDTH // 2, y + COLLECTOR_METAL_BOTTOM, x + STUB_WIDTH // 2, collector_bar + BAR_WIDTH)
            canvas.via(tech.VIA1, tech.VIA1_SIZE, x, y + COLLECTOR_VIA_Y)
            canvas.via(tech.VIA2, tech.VIA2_SIZE, x, collector_bar + BAR_WIDTH // 2)
            base_bar = y + bars[base]
            canvas.box(tech.METAL2, x - STUB_WIDTH // 2, base_bar, x + STUB_WIDTH // 2, y + BASE_METAL_TOP)
            canvas.via(tech.VIA1, tech.VIA1_SIZE, x, y + BASE_VIA_Y)
            canvas.via(tech.VIA2, tech.VIA2_SIZE, x, base_bar + BAR_WIDTH // 2)

        # ROW STRAPS
        if stacked:
            for net, x in strap.items():
                centres = [y + (bars[net] + BAR_WIDTH // 2 if net in bars else 0) for y in rows]
                canvas.box(tech.METAL4, x - half, min(centres) - half, x + half, max(centres) + half)
                for centre in centres:
                    canvas.via(tech.VIA3, tech.VIA3_SIZE, x, centre)
                    if net == "E":
                        canvas.box(tech.METAL3, x - half, centre - half, x + half, centre + half)
                        canvas.via(tech.VIA2, tech.VIA2_SIZE, x, centre)

        # SUBSTRATE TIE
        if self.tie:
            tie = Device(name="tie", subcircuit="ptap1", nets=("VSS",), sizes=(), pcell="ptap1",
                         pcell_params=(("w", TIE_SIZE), ("l", TIE_SIZE)), x=right + TIE_OFFSET, y=rows[0] - 500)
            tie_metal = canvas.place(tie).bbox_per_layer(canvas.layer(tech.METAL1))
            canvas.label(tech.METAL1, "VSS", tie.x + tie_metal.center().x, tie.y + tie_metal.center().y)

        # LABELS
        top = rows[0]
        for net, bottom in bars.items():
            canvas.label(tech.METAL3, net, left, top + bottom + BAR_WIDTH // 2)
        canvas.label(tech.METAL2, "E", left, top)
