from dataclasses import dataclass

from gilvar import pattern as patterns
from gilvar import routing, tech
from gilvar.engine import NAME, Device, Primitive, refuse
from gilvar.placement import place
from gilvar.units import GRID_NM

MIN_WIDTH_UM = 0.5
MIN_LENGTH_UM = 0.5
SEGMENT_GAP = 1000        # body to body
HEAD_OFFSET = 280         # head centre beyond the body's end
STUB_SPACE = 500          # between neighbouring Metal1 stubs
TIE_HEIGHT = 700
TIE_GAP = 700             # keeps the tie's pSD clear of the heads' pSD
TIE_OVERHANG = 1400       # tie strip beyond the row's left end, under the VSS riser
RISER_INSET = 900         # riser centre from the row's left end


@dataclass(frozen=True)
class ResistorPair(Primitive):
    w: float = 0.5
    l: float = 8.1
    segments: int = 2             # per side, in series
    dummies: int = 1              # per end
    dummy_net: str = "VSS"
    pattern: str = "ABBA"

    model = "rppd"

    @property
    def ports(self):
        extra = () if self.dummy_net == "VSS" or not self.dummies else (self.dummy_net,)
        return ("TA", "TB", "BA", "BB", "VSS") + extra

    def validate(self):
        for name, least in (("w", MIN_WIDTH_UM), ("l", MIN_LENGTH_UM)):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or value < least - 1e-9 or abs(value * 200 - round(value * 200)) > 1e-6:
                refuse(name, value, f"at least {least} um, on the 5 nm grid (the kit's rppd minimum)")
        if not isinstance(self.segments, int) or self.segments not in (2, 4, 6, 8):
            refuse("segments", self.segments, "2, 4, 6 or 8 segments a side (an even count, so both sides share a centroid)")
        if not isinstance(self.dummies, int) or not 0 <= self.dummies <= 4:
            refuse("dummies", self.dummies, "0 to 4 a end")
        if not isinstance(self.dummy_net, str) or not NAME.fullmatch(self.dummy_net.lower()) \
                or self.dummy_net in ("TA", "TB", "BA", "BB"):
            refuse("dummy_net", self.dummy_net, "a net name other than the pair's own ports")
        found = patterns.problems(self.pattern, {"A": self.segments, "B": self.segments}, letters="AB")
        if "/" in str(self.pattern):
            found.append("it has more than one row")
        if found:
            refuse("pattern", self.pattern, f"one row of {self.segments} A and {self.segments} B segments whose sides "
                   f"share a centroid ({'; '.join(found)})")

    @property
    def row(self):
        return "D" * self.dummies + self.pattern + "D" * self.dummies

    @property
    def unit_pitch(self):
        return round(self.w * 1000) + SEGMENT_GAP

    def devices(self):
        devices, counts = [], {}
        for slot in place(self.row, self.unit_pitch, 0):
            side = slot.side
            index = counts.get(side, 0)
            counts[side] = index + 1
            if side == "D":
                top = bottom = self.dummy_net
            else:
                chain = [f"T{side}"] + [f"{side}{k}" for k in range(1, self.segments)] + [f"B{side}"]
                first, second = chain[index], chain[index + 1]
                top, bottom = (first, second) if index % 2 == 0 else (second, first)
            size = (("w", f"{self.w:g}u"), ("l", f"{self.l:g}u"))
            devices.append(Device(name=f"{side}{index + 1}", subcircuit=self.model, nets=(top, bottom, "VSS"),
                                  sizes=size, pcell="rppd", pcell_params=size, x=slot.x))
        return devices

    def route(self, canvas):
        body = round(self.l * 1000)
        middle = round(self.w * 1000) // 2 // GRID_NM * GRID_NM   # on the grid; the heads are 2.5 nm off it for odd widths
        # Metal1 stubs leave the heads without a via, and each stub is wider than its head so that
        # more vias reach the track. Contacts and vias are not in the hand value of the resistance.
        stub = 2 * middle + SEGMENT_GAP - STUB_SPACE
        terminals = []
        for device in self.devices():
            terminals.append(routing.Terminal(device.nets[0], device.x + middle, body + HEAD_OFFSET, routing.ABOVE, width=stub))
            terminals.append(routing.Terminal(device.nets[1], device.x + middle, -HEAD_OFFSET, routing.BELOW, width=stub))
        left = min(terminal.x for terminal in terminals) - middle
        right = max(terminal.x for terminal in terminals) + middle

        # TIE AND TRACKS
        # The tie strip lies below the tracks, since the Metal1 stubs would cross it.
        tracks = routing.route(canvas, terminals, left, [(body + HEAD_OFFSET + 150, -HEAD_OFFSET - 150)], level=1)
        lowest = min(y for runs in tracks.values() for _, y, _ in runs)
        # A VSS track below the row (VSS dummies) meets the tie's riser beyond the row's left end, where no
        # head stub runs.
        tie = routing.tie_strip(canvas, left - TIE_OVERHANG, right, lowest - routing.TRACK_WIDTH // 2 - TIE_GAP, TIE_HEIGHT)
        below = [(start, y) for start, y, _ in tracks.get("VSS", []) if y < 0]
        if below:
            half, track = routing.STUB_WIDTH // 2, routing.TRACK_WIDTH // 2
            (start, y), x = below[0], left - RISER_INSET
            canvas.box(tech.METAL1, x - half, tie.y, x + half, y + track)
            canvas.box(tech.METAL2, x - track, y - track, start + track, y + track)
            routing.via_row(canvas, tech.VIA1, 1, x, y)

        for port in self.ports:
            if port == "VSS" and "VSS" not in tracks:
                canvas.label(tech.METAL1, port, tie.x, tie.y)
                continue
            start, y, _ = tracks[port][0]
            canvas.label(tech.METAL2, port, start + 100, y)
