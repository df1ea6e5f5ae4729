"""The clocked latch and its two output buffers, as instances of the primitives."""
from dataclasses import dataclass, replace

import functools

import klayout.db as db

from gilvar import mos, routing, tech
from gilvar.blocks.block import Block
from gilvar.engine import Canvas
from gilvar.primitives.diff_route import VIA, VIA_ENCLOSURE, DiffRoute
from gilvar.primitives.mos_pair import LatchPair, MosPair
from gilvar.primitives.mos_row import MosRow, RowDevice
from gilvar.primitives.rings import TIE_IMPLANT_MARGIN, contact_pitch, draw_ring, grow, ring_statement
from gilvar.routing import ABOVE, BELOW, Terminal
from gilvar.units import GRID_NM

L = 0.13

INPUT_PAIR = MosPair("mos_pair_latch", w=2.0, l=L, ng=2, units=2, dummies=1, pattern="DABBAD")
CROSS_NMOS = LatchPair("latch_pair_nmos", w=1.5, l=L, ng=1, units=2, dummies=1, pattern="DABBAD")
CROSS_PMOS = LatchPair("latch_pair_pmos", w=0.15, l=L, ng=1, units=2, dummies=1, pattern="DABBAD",
                       model="sg13_lv_pmos", sources="bulk")
TAIL = MosRow("latch_tail_row", row=(RowDevice("tail", 14.0, L, 7, "TAIL", "CLK", "VSS"),))
RESET = MosRow("latch_reset_row", model="sg13_lv_pmos", row=(
    RowDevice("reset_pa", 0.3, L, 1, "PA", "CLK", "VDD"),
    RowDevice("reset_sa", 2.0, L, 1, "SA", "CLK", "VDD"),
    RowDevice("reset_sb", 2.0, L, 1, "SB", "CLK", "VDD"),
    RowDevice("reset_pb", 0.3, L, 1, "PB", "CLK", "VDD")))

# One self-biased amplifier and its inverter pair; the series pair RA, RB holds TN low while both latch nodes are high
BUFFER_NMOS = MosRow("buffer_nmos_row", row=(
    RowDevice("n_minus", 0.6, L, 1, "AMP", "INMINUS", "TN"),
    RowDevice("hold_a", 0.6, L, 1, "TN", "RA", "HOLD"),
    RowDevice("hold_b", 0.6, L, 1, "HOLD", "RB", "VSS"),
    RowDevice("n_plus", 0.6, L, 1, "BIAS", "INPLUS", "TN"),
    RowDevice("n_tail", 1.0, L, 1, "TN", "BIAS", "VSS"),
    RowDevice("first_n", 1.0, L, 1, "MID", "AMP", "VSS"),
    RowDevice("second_n", 0.6, L, 1, "OUT", "MID", "VSS")))
BUFFER_PMOS = MosRow("buffer_pmos_row", model="sg13_lv_pmos", row=(
    RowDevice("p_minus", 2.0, L, 1, "AMP", "INMINUS", "TP"),
    RowDevice("p_plus", 2.0, L, 1, "BIAS", "INPLUS", "TP"),
    RowDevice("p_tail", 8.0, L, 4, "TP", "BIAS", "VDD"),
    RowDevice("first_p", 0.6, L, 1, "MID", "AMP", "VDD"),
    RowDevice("second_p", 2.0, L, 1, "OUT", "MID", "VDD")))


def route_nets(side):
    """A buffer's nets as drawn: the latch nodes it takes reach it only through a route, under their own names."""
    nets = buffer_nets(side)
    return nets | {"INPLUS": f"{nets['INPLUS']}_{side}", "INMINUS": f"{nets['INMINUS']}_{side}",
                   "RA": f"{nets['RA']}_{side}", "RB": f"{nets['RB']}_{side}", "OUT": f"OUT_{side}",
                   "BIAS": f"BIAS_{side}", "AMP": f"AMP_{side}", "TN": f"TN_{side}", "TP": f"TP_{side}",
                   "HOLD": f"HOLD_{side}", "MID": f"MID_{side}"}


def buffer_nets(side):
    """Block nets of one buffer: OUTP's takes SB on its non-inverting input, OUTN's takes SA."""
    plus, minus = ("SB", "SA") if side == "P" else ("SA", "SB")
    return {"INPLUS": plus, "INMINUS": minus, "RA": minus, "RB": plus, "OUT": f"OUT{side}",
            "BIAS": f"BIAS{side}", "AMP": f"AMP{side}", "TN": f"TN{side}", "TP": f"TP{side}", "HOLD": f"HOLD{side}",
            "MID": f"MID{side}", "VDD": "VDD", "VSS": "VSS"}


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
        """(model, devices at y = 0) of each row, top first; the buffers' rows as (model, left devices, right devices)."""
        nets = {name: mapping for name, _, mapping in self.instances()}
        rows = []
        for name, primitive in (("tail", TAIL), ("input", INPUT_PAIR), ("reset", RESET), ("cross_p", CROSS_PMOS),
                                ("cross_n", CROSS_NMOS)):
            devices = remap(primitive.devices(), nets[name])
            left, right = span(devices)
            shift = -((left + right) // 2) // 5 * 5
            rows.append((primitive.model, [replace(device, x=device.x + shift) for device in devices], []))
        start = buffer_start(route_x(rows[4][1]))
        for primitive in (BUFFER_NMOS, BUFFER_PMOS):
            right_side = remap(primitive.devices(), route_nets("P"), dx=start, suffix="_p")
            left_side = mirrored(remap(primitive.devices(), route_nets("N"), dx=start, suffix="_n"))
            rows.append((primitive.model, left_side, right_side))
        return rows

    def layout_plan(self):
        """Row origins, the three groups' devices as placed (latch, OUTN's buffer, OUTP's buffer) and the route x, nm."""
        rows = self.rows()
        origins, y = [], 0
        for index, (model, *sides) in enumerate(rows):
            devices = sides[1] or sides[0]           # one buffer's, the other's is its mirror image
            if index:
                previous_model, *previous_sides = rows[index - 1]
                previous = previous_sides[1] or previous_sides[0]
                below = {net for device in previous for net in (device.nets[0], device.nets[2])} | {mos.SUPPLY[previous_model]}
                above = {device.nets[1] for device in devices}
                if index != 5:
                    above -= {routing.merged_net(below, above, PAIRED)}
                height = max(mos.device_height(device) for device in devices)
                previous_height = max(mos.device_height(device) for device in previous)
                if index == 5:
                    y += mos.lowest(previous_model, previous_height, len(below)) - ROUTE_GAP \
                        - mos.highest(model, height, len(above))
                else:
                    gap = mos.ROW_GAP if model == previous_model else WELL_GAP
                    y -= mos.row_pitch(previous_model, previous_height, len(below), model, height, len(above), gap)
            origins.append(y)
        latch = [replace(device, y=origin) for (_, devices, _), origin in zip(rows[:5], origins) for device in devices]
        left = [replace(device, y=origin) for (_, devices, _), origin in zip(rows[5:], origins[5:]) for device in devices]
        right = [replace(device, y=origin) for (_, _, devices), origin in zip(rows[5:], origins[5:]) for device in devices]

        return rows, origins, (latch, left, right), route_x(rows[4][1])

    def devices(self):
        return [device for group in self.layout_plan()[2] for device in group]

    def route(self, canvas):
        tracks = self.route_core(canvas)
        vss = max(tracks["latch"]["VSS"], key=lambda track: track[1])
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
        """The block's box without its ring and its tracks, nm, where route draws them."""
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
        """Centroid check statements of the latch's three pairs, each boxed to its row, with the latch nodes
        found by a point on one of their tracks."""
        rows, origins, (latch, _, _), _ = self.layout_plan()
        tracks = self.core()[1]["latch"]
        probes = {net: probe(tracks[net][0], shift) for net in ("PA", "PB", "SA", "SB")}
        statements = []
        for index, primitive, sides in ((1, INPUT_PAIR, {"A": "PA", "B": "PB"}), (3, CROSS_PMOS, {"A": "SA", "B": "SB"}),
                                        (4, CROSS_NMOS, {"A": "SA", "B": "SB"})):
            devices = [device for device in latch if device.y == origins[index]]
            left, right = span(devices)
            height = max(mos.device_height(device) for device in devices)
            box = [left - 1000 + shift[0], origins[index] - 100 + shift[1], right + 1000 + shift[0],
                   origins[index] + height + 100 + shift[1]]
            gates = {"gates": {"A": "SB", "B": "SA"}} if isinstance(primitive, LatchPair) else {}
            statements.append({"name": f"{self.name}_{primitive.name}", "kind": "mos", "sides": sides, "dummy": primitive.bulk,
                               "pattern": primitive.pattern, "columns_nm": mos.columns_nm(devices),
                               "fingers": primitive.ng, "box_nm": box,
                               "probes": {net: probes[net] for net in sides.values()}} | gates)
        return statements

    def route_statements(self, shift=(0, 0)):
        """Routes check statements of the two mirrored routes, each half found by a point on it."""
        rows, origins, _, (first, second) = self.layout_plan()
        tracks = self.core()[1]
        start, end = tracks["routes"]
        y = (start + end) // 2 + shift[1]
        statements = []
        for x, right, left in ((first, "SA", "SB"), (second, "SB", "SA")):
            statements.append({"name": f"{self.name}_route_{right.lower()}_{left.lower()}", "layer": "Metal4",
                               "width_nm": ROUTE_WIDTH, "gap_nm": ROUTE_SPACE, "halves": {"P": right, "N": left},
                               "shield": "VSS", "probes": {right: {"layer": "Metal4", "point_nm": [x + shift[0], y]},
                                                           left: {"layer": "Metal4", "point_nm": [-x + shift[0], y]}}})
        return statements

    def route_core(self, canvas):
        """Rows, routes and supplies; returns each group's tracks and the routes' (start, end) under routes."""
        rows, origins, (latch, left, right), (first, second) = self.layout_plan()
        models = {index: model for index, (model, _, _) in enumerate(rows)}

        # ROUTE ENDS
        below = {net for device in rows[4][1] for net in (device.nets[0], device.nets[2])} | {"VSS"}
        cross_height = max(mos.device_height(device) for device in rows[4][1])
        start = origins[4] + mos.lowest(models[4], cross_height, len(below)) - CLEARANCE
        height = max(mos.device_height(device) for device in rows[5][2])
        above = {device.nets[1] for device in rows[5][2]}
        end = origins[5] + mos.highest(models[5], height, len(above)) + CLEARANCE
        inset = VIA // 2 + VIA_ENCLOSURE
        halves = [(first, "SA", "SA_P"), (-first, "SB", "SB_N"), (second, "SB", "SB_P"), (-second, "SA", "SA_N")]
        starts = [Terminal(net, x, start - inset, BELOW, row=4, landing=False) for x, net, _ in halves]
        ends = {side: [Terminal(net, x, end + inset, ABOVE, row=0, landing=False) for x, _, net in halves
                       if (x > 0) == (side == "right")] for side in ("left", "right")}

        # GROUPS
        # The latch and each buffer are routed apart, so that their straps sit beside them: the latch's left
        # of it, each buffer's on its outer side.
        cells = iter(canvas.placed)
        take = lambda devices: [next(cells) for _ in devices]
        buffer_models = {0: models[5], 1: models[6]}
        signals = lambda devices: {net for device in devices for net in device.nets} - {"VDD", "VSS"}
        tracks = {"latch": mos.draw(canvas, latch, "sg13_lv_nmos", models=models, extra=starts, cells=take(latch),
                                    local=signals(latch), merge=True, compact=True, pairs=PAIRS),
                  "left": mos.draw(canvas, left, "sg13_lv_nmos", models=buffer_models, extra=ends["left"],
                                   cells=take(left), first=("VSS",), local=signals(left), merge=True, compact=True,
                                   mirror=True),
                  "right": mos.draw(canvas, right, "sg13_lv_nmos", models=buffer_models, extra=ends["right"],
                                    cells=take(right), straps="right", first=("VSS",), local=signals(right), merge=True,
                                    compact=True)}
        for x, _, _ in halves:
            for y in (start - inset, end + inset):
                canvas.via(tech.VIA3, VIA, x, y)
                canvas.box(tech.METAL3, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
                canvas.via(tech.VIA2, VIA, x, y)

        # ROUTES
        # Each shield strap reaches the latch's VSS strap beside the lowest VSS track.
        vss_x = tracks["latch"].straps["VSS"]
        vss_y = min(y for _, y, _ in tracks["latch"]["VSS"])
        for x in (first, second):
            route = DiffRoute(f"{self.name}_{x}", points=((x / 1000, start / 1000), (x / 1000, end / 1000)),
                              layer="Metal4", width=ROUTE_WIDTH / 1000, gap=ROUTE_SPACE / 1000, strap="start")
            strap = route.route(canvas, labels=False)
            canvas.box(tech.METAL5, min(vss_x, strap[0]) - PAD // 2, strap[1], max(vss_x, strap[0]) + PAD // 2, strap[3])
        canvas.box(tech.METAL5, vss_x - PAD // 2, strap[1], vss_x + PAD // 2, vss_y + PAD // 2)
        canvas.via(tech.VIA4, VIA, vss_x, vss_y)

        # Each buffer's VSS strap, next to its rows, rises on Metal5 to the shields' strap.
        risers = {}
        for side in ("left", "right"):
            x, y_buffer = metal4(canvas, tracks[side], "VSS", side)
            risers[side] = x
            canvas.via(tech.VIA4, VIA, x, y_buffer)
            canvas.box(tech.METAL5, x - PAD // 2, y_buffer - PAD // 2, x + PAD // 2, strap[3])
            canvas.box(tech.METAL5, min(x, vss_x, -strap[2]) - PAD // 2, strap[1], max(x, strap[2]) + PAD // 2, strap[3])

        # SUPPLY OF THE BUFFERS
        # VDD runs on Metal5 from the latch's strap over the latch to each buffer's outer strap.
        x_latch, y = metal4(canvas, tracks["latch"], "VDD", "left")
        canvas.via(tech.VIA4, VIA, x_latch, y)
        for side in ("left", "right"):
            outward = -SUPPLY_SPACE if side == "left" else SUPPLY_SPACE
            x, y_buffer = metal4(canvas, tracks[side], "VDD", side, x=risers[side] + outward)
            canvas.box(tech.METAL5, min(x, x_latch) - PAD // 2, y - PAD // 2, max(x, x_latch) + PAD // 2, y + PAD // 2)
            canvas.box(tech.METAL5, x - PAD // 2, y_buffer - PAD // 2, x + PAD // 2, y + PAD // 2)
            canvas.via(tech.VIA4, VIA, x, y_buffer)

        # PORTS
        for port, group, net in (("INP", "latch", "INP"), ("INN", "latch", "INN"), ("CLK", "latch", "CLK"),
                                 ("OUTP", "right", "OUT_P"), ("OUTN", "left", "OUT_N"), ("VDD", "latch", "VDD"),
                                 ("VSS", "latch", "VSS")):
            x_left, y, _ = tracks[group][net][0]
            canvas.label(tech.METAL3, port, x_left + 100, y)
        return tracks | {"routes": (start, end)}


# LAYOUT

PAIRS = (("SA", "SB"), ("PA", "PB"))      # the latch's nets drawn as mirror images of each other
PAIRED = {net for pair in PAIRS for net in pair}
ROUTE_GAP = 3500            # between the latch's lowest track or tie and the buffers' highest, for the two routes
WELL_GAP = 1400             # tie of one row to the gate bar of the next, where one is in an NWell
BUFFER_CLEARANCE = 800     # OUTP's buffer's tie this far right of the axis at least, OUTN's is its mirror
END_CLEARANCE = 600         # route end to a buffer gate's stub
CLEARANCE = 700             # route ends beyond the tracks they join
PAD = 400                   # Metal3 landing of a route end, over the Metal3 minimum area
SUPPLY_SPACE = 700          # a buffer's VDD riser on Metal5 outside its VSS riser, centre to centre
ROUTE_WIDTH = 400
ROUTE_SPACE = 300           # route to its shields
RING_GAP = 1000             # block's box to the tie ring's Activ
RING_WIDTH = 600


def ring_pitch(inner):
    return contact_pitch(inner, RING_WIDTH)


def route_x(cross):
    """x of the two routes' right halves, nm: beyond the right end of the cross-coupled NMOS row, clear of its
    tie stub, where no column's stub runs."""
    first = (span(cross)[1] + mos.TIE_STUB_INSET + routing.STUB_WIDTH + routing.STUB_SPACE) // 100 * 100 + 100
    return first, first + 2100


def buffer_start(routes):
    """x of OUTP's buffer, nm: the one that keeps its input tracks shortest while each route ends clear of the
    buffer's gate stubs and the two buffers' ties keep apart at the axis."""
    devices = remap(BUFFER_NMOS.devices(), buffer_nets("P"))
    gates = {net: [device.x + mos.device_width(device) // 2
                   for device in devices if device.nets[1] == net] for net in ("SA", "SB")}
    inputs = dict(zip(("SA", "SB"), routes))      # OUTP's buffer takes SA on the first route and SB on the second
    best = None
    for start in range(BUFFER_CLEARANCE + mos.TIE_OVERHANG, 12000, GRID_NM):
        stubs = [start + gate for net in gates for gate in gates[net]] + \
                [start + device.x + mos.device_width(device) // 2 for device in devices]
        if any(abs(stub - x) < END_CLEARANCE for stub in stubs for x in routes):
            continue
        length = sum(max(inputs[net], *(start + gate for gate in gates[net])) - min(inputs[net], *(start + gate for gate in gates[net]))
                     for net in gates)
        if best is None or length < best[0]:
            best = (length, start)
    return best[1]


def metal4(canvas, tracks, net, side, x=None):
    """A point on Metal4 over a net's highest track: on its strap, or on a pad over a Via3 at x (by default
    at the track's outer end) where the net has one track alone, the track drawn on to x where it is shorter."""
    y = max(y for _, y, _ in tracks[net])
    if net in tracks.straps:
        return tracks.straps[net], y
    x_left, _, x_right = max(tracks[net], key=lambda track: track[1])
    if x is None:
        x = x_left + PAD // 2 if side == "left" else x_right - PAD // 2
    half = mos.TRACK_WIDTH // 2
    canvas.box(tech.METAL3, min(x - PAD // 2, x_left), y - half, max(x + PAD // 2, x_right), y + half)
    canvas.via(tech.VIA3, VIA, x, y)
    canvas.box(tech.METAL4, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    return x, y


def probe(track, shift):
    """A routes or centroid check probe on a Metal3 track, in the cell's drawn coordinates."""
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


def mirrored(devices):
    """The devices' mirror image about x = 0, each unit mirrored too, so that shared columns still meet."""
    return [replace(device, x=-(device.x + mos.device_width(device)), mirror=not device.mirror) for device in devices]
