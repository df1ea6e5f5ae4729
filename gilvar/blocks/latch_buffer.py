"""The clocked latch and its two output buffers, as instances of the primitives."""
from dataclasses import dataclass, replace

import functools

import klayout.db as db

from gilvar import mos, routing, tech
from gilvar.blocks.block import Block
from gilvar.engine import Canvas
from gilvar.primitives.diff_route import VIA
from gilvar.primitives.mos_pair import LatchPair, MosPair
from gilvar.primitives.mos_row import MosRow, RowDevice
from gilvar.primitives.rings import TIE_IMPLANT_MARGIN, contact_pitch, draw_ring, grow, ring_statement
from gilvar.routing import ABOVE, BELOW
from gilvar.units import GRID_NM

L = 0.13

INPUT_PAIR = MosPair("mos_pair_latch", w=2.0, l=L, ng=2, units=2, dummies=1, pattern="DABBAD")
CROSS_NMOS = LatchPair("latch_pair_nmos", w=1.5, l=L, ng=1, units=2, dummies=1, pattern="DABBAD")
CROSS_PMOS = LatchPair("latch_pair_pmos", w=0.15, l=0.2, ng=1, units=2, dummies=1, pattern="DABBAD",
                       model="sg13_lv_pmos", sources="bulk")
# The tail's two halves stand either side of the input pair
TAIL = MosRow("latch_tail_row", row=(RowDevice("tail_left", 4.0, L, 4, "TAIL", "CLK", "VSS"),
                                     RowDevice("tail_right", 4.0, L, 4, "TAIL", "CLK", "VSS")))
RESET = MosRow("latch_reset_row", model="sg13_lv_pmos", row=(
    RowDevice("reset_sa", 2.0, L, 1, "SA", "CLK", "VDD"),
    RowDevice("reset_sb", 2.0, L, 1, "SB", "CLK", "VDD")))

# One self-biased amplifier that drives the output; while both latch nodes are high, the series pair HA, HB
# holds TN low and the pair CA, CB holds the output low
BUFFER_NMOS = MosRow("buffer_nmos_row", row=(
    RowDevice("n_minus", 0.3, L, 1, "OUT", "INMINUS", "TN"),
    RowDevice("hold_a", 0.3, L, 1, "TN", "RA", "HOLD"),
    RowDevice("hold_b", 0.3, L, 1, "HOLD", "RB", "VSS"),
    RowDevice("clear_b", 0.3, L, 1, "CLEAR", "RB", "VSS"),
    RowDevice("clear_a", 0.3, L, 1, "OUT", "RA", "CLEAR"),
    RowDevice("n_plus", 0.3, L, 1, "BIAS", "INPLUS", "TN"),
    RowDevice("n_tail", 0.6, L, 1, "TN", "BIAS", "VSS")))
BUFFER_PMOS = MosRow("buffer_pmos_row", model="sg13_lv_pmos", row=(
    RowDevice("p_minus", 2.0, L, 1, "OUT", "INMINUS", "TP"),
    RowDevice("p_tail", 4.0, L, 2, "TP", "BIAS", "VDD"),
    RowDevice("p_plus", 2.0, L, 1, "BIAS", "INPLUS", "TP")))


def buffer_nets(side):
    """Block nets of one buffer: OUTP's takes SB on its non-inverting input, OUTN's takes SA."""
    plus, minus = ("SB", "SA") if side == "P" else ("SA", "SB")
    return {"INPLUS": plus, "INMINUS": minus, "RA": minus, "RB": plus, "OUT": f"OUT{side}", "BIAS": f"BIAS{side}",
            "TN": f"TN{side}", "TP": f"TP{side}", "HOLD": f"HOLD{side}", "CLEAR": f"CLEAR{side}", "VDD": "VDD",
            "VSS": "VSS"}


@dataclass(frozen=True)
class LatchBuffer(Block):
    ports = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")

    def instances(self):
        """(instance name, primitive, {primitive port: block net})."""
        same = lambda primitive: {port: port for port in primitive.ports}
        return [
            ("tail", TAIL, same(TAIL)),
            ("input", INPUT_PAIR, {"DA": "PA", "DB": "PB", "GA": "INP", "GB": "INN", "S": "TAIL", "VSS": "VSS"}),
            ("cross_n", CROSS_NMOS, {"A": "SA", "B": "SB", "SA": "PA", "SB": "PB", "VSS": "VSS"}),
            ("cross_p", CROSS_PMOS, {"A": "SA", "B": "SB", "VDD": "VDD"}),
            ("reset", RESET, same(RESET)),
            ("buffer_p_n", BUFFER_NMOS, buffer_nets("P")),
            ("buffer_p_p", BUFFER_PMOS, buffer_nets("P")),
            ("buffer_n_n", BUFFER_NMOS, buffer_nets("N")),
            ("buffer_n_p", BUFFER_PMOS, buffer_nets("N")),
        ]

    # LAYOUT

    def rows(self):
        """(model, devices at y = 0) of each row from the top, every row the mirror image of itself about the axis.

        The latch's pairs stand on the axis, the tail's halves either side of the input pair, and the two lower rows
        carry OUTP's buffer right of the latch and OUTN's, its mirror image, left of it: the cross-coupled NMOS row
        their NMOS devices, the PMOS row the SA and SB resets beside the cross-coupled PMOS and the buffers' PMOS
        devices beyond them.
        """
        nets = {name: mapping for name, _, mapping in self.instances()}
        primitives = {name: primitive for name, primitive, _ in self.instances()}
        rows = []
        for model, name, split, buffer in (("sg13_lv_nmos", "input", (TAIL, ("tail_right", "dummy_right1")), None),
                                           ("sg13_lv_nmos", "cross_n", None, BUFFER_NMOS),
                                           ("sg13_lv_pmos", "cross_p", (RESET, ("reset_sb", "dummy_right1")), BUFFER_PMOS)):
            centre = remap(primitives[name].devices(), nets[name])
            left, right = span(centre)
            shift = -((left + right) // 2) // GRID_NM * GRID_NM
            devices = symmetric(facing([replace(device, x=device.x + shift) for device in centre]))
            start = span(devices)[1] + mos.BREAK
            for side in ("P", "N"):
                # A primitive split about the axis gives each side its half, named after the side.
                group = []
                if split:
                    primitive, order = split
                    own = {device.name: device for device in primitive.devices()}
                    names = order if side == "P" else [MIRROR_NAMES.get(device, device) for device in order]
                    group += [replace(own[device], name=f"dummy_{primitive.name}_{side.lower()}"
                                      if device.startswith("dummy") else f"{device}_{side.lower()}") for device in names]
                if buffer:
                    group += remap(buffer.devices(), buffer_nets(side), suffix=f"_{side.lower()}")
                group = [replace(device, x=device.x + start) for device in mos.strip(group)]
                devices += group if side == "P" else mirrored(group)
            rows.append((model, devices))
        return rows

    @functools.cache
    def layout_plan(self):
        """Row models, origins and devices as placed, nm.

        The rows are first stacked with room for a track a net, then routed in a scratch cell, and stacked again
        with room for the track levels that the routing used.
        """
        rows = self.rows()
        counts = {}
        for index, (model, devices) in enumerate(rows):
            counts[index, BELOW] = len({net for device in devices for net in (device.nets[0], device.nets[2])})
            counts[index, ABOVE] = len({device.nets[1] for device in devices})
        plan = self.stacked(rows, counts)
        layout = db.Layout()
        layout.dbu = 0.001
        canvas = Canvas(layout, self.name)
        for device in plan[2]:
            canvas.place(device)
        tracks = self.route_core(canvas, plan)
        return self.stacked(rows, tracks.levels)

    @staticmethod
    def stacked(rows, counts):
        origins, y = [], 0
        for index, (model, devices) in enumerate(rows):
            if index:
                previous_model, previous = rows[index - 1]
                gap = mos.ROW_GAP if model == previous_model else WELL_GAP
                # The upper row's tracks start from its lowest landing, the lower row's from its tallest pads.
                y -= mos.row_pitch(previous_model, min(mos.device_height(device) for device in previous),
                                   max(counts.get((index - 1, BELOW), 0), 1), model,
                                   max(mos.device_height(device) for device in devices),
                                   max(counts.get((index, ABOVE), 0), 1), gap)
            origins.append(y)
        placed = [replace(device, y=origin) for (_, devices), origin in zip(rows, origins) for device in devices]
        return [model for model, _ in rows], origins, placed

    def devices(self):
        return self.layout_plan()[2]

    def route(self, canvas):
        tracks = self.route_core(canvas)
        vss = max(tracks["VSS"], key=lambda track: track[1])
        box = canvas.cell.bbox()
        inner = self.ring_inner((box.left, box.bottom, box.right, box.top))
        draw_ring(canvas, "tie", inner, RING_WIDTH, ring_pitch(inner), "VSS")

        # One VSS track runs out on Metal3 to the ring's left side.
        x_left, y, _ = vss
        x = inner[0] - RING_WIDTH // 2
        canvas.box(tech.METAL3, x - PAD // 2, y - mos.TRACK_WIDTH // 2, x_left + PAD // 2, y + mos.TRACK_WIDTH // 2)
        canvas.via(tech.VIA2, VIA, x, y)
        canvas.box(tech.METAL2, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        canvas.via(tech.VIA1, VIA, x, y)

    @staticmethod
    def ring_inner(core):
        return grow(core, RING_GAP)

    @functools.cache
    def core(self):
        """The block's box without its ring, and its tracks, nm, where route draws them."""
        layout = db.Layout()
        layout.dbu = 0.001
        canvas = Canvas(layout, self.name)
        for device in self.devices():
            canvas.place(device)
        tracks = self.route_core(canvas)
        box = canvas.cell.bbox()
        return (box.left, box.bottom, box.right, box.top), tracks

    def statements(self, shift=(0, 0)):
        """Rings check statement: the tie ring guards the whole block."""
        core = self.core()[0]
        inner = self.ring_inner(core)
        return [ring_statement(f"{self.name}_tie", "tie", "VSS", ring_pitch(inner) / 1000, core,
                               grow(inner, RING_WIDTH + TIE_IMPLANT_MARGIN), shift)]

    def centroid_statements(self, shift=(0, 0)):
        """Centroid check statements of the latch's three pairs, each boxed to its own units, with the latch
        nodes found by a point on one of their tracks."""
        models, origins, devices = self.layout_plan()
        tracks = self.core()[1]
        probes = {net: probe(tracks[net][0], shift) for net in ("PA", "PB", "SA", "SB")}
        statements = []
        for index, primitive, sides in ((0, INPUT_PAIR, {"A": "PA", "B": "PB"}), (1, CROSS_NMOS, {"A": "SA", "B": "SB"}),
                                        (2, CROSS_PMOS, {"A": "SA", "B": "SB"})):
            own = {device.name for device in primitive.devices()}
            units = [device for device in devices if device.y == origins[index] and device.name in own]
            left, right = span(units)
            height = max(mos.device_height(device) for device in units)
            box = [left - 100 + shift[0], origins[index] - 100 + shift[1], right + 100 + shift[0],
                   origins[index] + height + 100 + shift[1]]
            gates = {"gates": {"A": "SB", "B": "SA"}} if isinstance(primitive, LatchPair) else {}
            statements.append({"name": f"{self.name}_{primitive.name}", "kind": "mos", "sides": sides,
                               "dummy": primitive.bulk, "pattern": primitive.pattern, "columns_nm": mos.columns_nm(units),
                               "fingers": primitive.ng, "box_nm": box,
                               "probes": {net: probes[net] for net in sides.values()}} | gates)
        return statements

    def route_statements(self, shift=(0, 0)):
        """The buffers share the latch's rows, so SA and SB reach them on the rows' own tracks and no route runs."""
        return []

    def route_core(self, canvas, plan=None):
        """Rows, tracks and ports; returns the tracks."""
        models, _, devices = plan or self.layout_plan()
        nets = {net for device in devices for net in device.nets}
        tracks = mos.draw(canvas, devices, "sg13_lv_nmos", models=dict(enumerate(models)), local=nets, pairs=PAIRS)
        for port in self.ports:
            x_left, y, _ = tracks[port][0]
            canvas.label(tech.METAL3, port, x_left + 100, y)
        return tracks


# LAYOUT

PAIRS = (("SA", "SB"), ("PA", "PB"), ("OUTP", "OUTN"), ("INP", "INN"))   # nets drawn as mirror images of each other
MIRROR_NAMES = {"reset_sb": "reset_sa", "tail_right": "tail_left", "dummy_right1": "dummy_left1"}   # OUTN's side takes these
WELL_GAP = 1400             # tie of one row to the gate bar of the next, where one is in an NWell
PAD = 400                   # Metal3 landing of the ring's VSS, over the Metal3 minimum area
RING_GAP = 600              # block's box to the tie ring's Activ
RING_WIDTH = 600


def ring_pitch(inner):
    return contact_pitch(inner, RING_WIDTH)


def probe(track, shift):
    """A centroid check probe on a Metal3 track, in the cell's drawn coordinates."""
    x_left, y, _ = track
    return {"layer": "Metal3", "point_nm": [x_left + 100 + shift[0], y + shift[1]]}


def remap(devices, nets, dx=0, y=0, suffix=""):
    """Devices of a primitive moved by dx to row y, their nets renamed to the block's."""
    return [replace(device, name=f"{device.name}{suffix}", nets=tuple(nets.get(net, net) for net in device.nets),
                    x=device.x + dx, y=y) for device in devices]


def span(devices):
    left = min(device.x for device in devices)
    right = max(device.x + mos.device_width(device) for device in devices)
    return left, right


def symmetric(devices):
    """A pair's units with those right of the axis redrawn as the mirror images of those left of it, where the
    pattern reads alike from both ends, so that every column faces a column of its own net across the axis."""
    row = sorted(devices, key=lambda device: device.x)
    images = {}
    for one, other in zip(row[:len(row) // 2], row[::-1]):
        if one.name[0] != other.name[0] or mos.sizes(one) != mos.sizes(other):
            return devices
        images[id(other)] = replace(other, x=-(one.x + mos.device_width(one)), mirror=not one.mirror)
    return [images.get(id(device), device) for device in devices]


def facing(devices):
    """A pair's units turned, from the left, so that where a unit of one side meets one of the other, the columns
    that face each other are both drains or both sources: a drain of one side beside a source of the other would
    couple one latch node to the other side's inner node alone. A unit of an even finger count has sources at both
    ends and is left as it is."""
    row = sorted(devices, key=lambda device: device.x)
    turned = []
    for device in row:
        previous = turned[-1] if turned else None
        if previous is not None and previous.name[0] in "AB" and device.name[0] in "AB" \
                and previous.name[0] != device.name[0] and odd_fingers(previous) and odd_fingers(device):
            # unmirrored, an odd-finger unit's columns run source first and drain last
            previous_drain_right = not previous.mirror
            device_drain_left = device.mirror
            if previous_drain_right != device_drain_left:
                device = replace(device, mirror=not device.mirror)
        turned.append(device)
    return turned


def odd_fingers(device):
    return mos.sizes(device)[2] % 2 == 1


def mirrored(devices):
    """The devices' mirror image about x = 0, each unit mirrored too, so that shared columns still meet."""
    return [replace(device, x=-(device.x + mos.device_width(device)), mirror=not device.mirror) for device in devices]
