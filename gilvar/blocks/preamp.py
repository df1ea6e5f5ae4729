"""The bipolar preamplifier, as instances of the primitives inside a tie ring and an isolation ring.

PMOS feed sources carry part of each collector's current from VDD, so the loads drop less for the same gain.
Their reference is a replica unit of the tail on the tail's gate, so the feeds hold a fixed share of the tail's
current (design review C4-2)."""
import functools
from dataclasses import dataclass

import klayout.db as db

from gilvar import tech
from gilvar.blocks.block import Block, take_labels
from gilvar.engine import refuse
from gilvar.primitives.diff_route import VIA
from gilvar.primitives.hbt_pair import HbtPair
from gilvar.primitives.mos_row import MosRow, RowDevice
from gilvar.primitives.resistor_pair import ResistorPair
from gilvar.primitives.rings import (TIE_IMPLANT_MARGIN, WELL_MARGIN, contact_pitch, draw_ring, grow, nested_boxes,
                                     ring_statement)
from gilvar.units import GRID_NM, snap

# Sizing f25 of the feed study (Preamplifier note, section Feed sources) with the tail cut to 10 units for the
# power row at fast_hot (Preamplifier note, section Sizes): 2 npn13G2 units a side, loads of two 0.5 x 7.3 um
# segments, a tail of 10 units of 5 / 1 um against 2 on IBIAS, one replica unit drawing the feeds' reference, and
# feeds of 4 / 0.5 um, each the same as their reference.
PAIR = HbtPair("hbt_pair_n2", units=2, pattern="ABBA")
LOAD = ResistorPair("preamp_load", w=0.5, l=7.3, segments=2, dummies=1, dummy_net="VDD", pattern="ABBA")
TAIL = MosRow("preamp_tail_row", row=(
    RowDevice("tail_a", 25.0, 1.0, 5, "E", "IBIAS", "VSS"),
    RowDevice("replica", 5.0, 1.0, 1, "FREF", "IBIAS", "VSS"),
    RowDevice("reference", 10.0, 1.0, 2, "IBIAS", "IBIAS", "VSS"),
    RowDevice("tail_b", 25.0, 1.0, 5, "E", "IBIAS", "VSS")))
FEED = MosRow("preamp_feed_row", model="sg13_lv_pmos", row=(
    RowDevice("feed_a", 4.0, 0.5, 2, "OUTN", "FREF", "VDD"),
    RowDevice("feed_reference", 4.0, 0.5, 2, "FREF", "FREF", "VDD"),
    RowDevice("feed_b", 4.0, 0.5, 2, "OUTP", "FREF", "VDD")))


@dataclass(frozen=True)
class Preamp(Block):
    # With exits, OUTP and OUTN also rise on Metal5 from the collector bars through the gap between the load and
    # the feeds to the cell's top edge, where the comparator takes them to the latch.
    exits: bool = False

    ports = ("INP", "INN", "OUTP", "OUTN", "IBIAS", "VDD", "VSS")

    def validate(self):
        if not isinstance(self.exits, bool):
            refuse("exits", self.exits, "True or False")

    def instances(self):
        """(instance name, primitive, {primitive port: block net}). INP's collector is OUTN, so OUTP rises with INP."""
        return [
            ("pair", PAIR, {"CA": "OUTN", "CB": "OUTP", "BA": "INP", "BB": "INN", "E": "E", "VSS": "VSS"}),
            ("load", LOAD, {"TA": "OUTN", "TB": "OUTP", "BA": "VDD", "BB": "VDD", "VSS": "VSS", "VDD": "VDD"}),
            ("tail", TAIL, {"E": "E", "IBIAS": "IBIAS", "FREF": "FREF", "VSS": "VSS"}),
            ("feed", FEED, {"OUTN": "OUTN", "FREF": "FREF", "OUTP": "OUTP", "VDD": "VDD"}),
        ]

    def devices(self):
        return []

    # LAYOUT

    @functools.cache
    def drawn_primitives(self):
        """The primitives drawn once in a layout of their own, as placed: (layout, placed())."""
        layout = db.Layout()
        layout.dbu = 0.001
        return layout, self.placed(layout)

    def core(self):
        """The primitives' boxes as placed, and their port points, nm, where route draws them."""
        found = {}
        for name, (ports, cell, trans) in self.drawn_primitives()[1].items():
            moved = {port: (metal, (trans * db.Point(x, y)).x, (trans * db.Point(x, y)).y) for port, (metal, x, y) in ports.items()}
            found[name] = (box_of((ports, cell, trans)), moved)
        return found

    def statements(self, shift=(0, 0)):
        """Rings check statements: the tie ring guards the primitives, the isolation ring guards the tie ring."""
        boxes = [box for box, _ in self.core().values()]
        core = (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes), max(box[3] for box in boxes))
        tie_inner, isolation_inner = ring_boxes(core)
        tie_outer = grow(tie_inner, RING_WIDTH + TIE_IMPLANT_MARGIN)
        isolation_outer = grow(isolation_inner, RING_WIDTH + WELL_MARGIN)
        return [ring_statement(f"{self.name}_tie", "tie", "VSS", ring_pitch(tie_inner) / 1000, core, tie_outer, shift),
                ring_statement(f"{self.name}_isolation", "isolation", "VDD", ring_pitch(isolation_inner) / 1000, tie_outer,
                               isolation_outer, shift)]

    def centroid_statements(self, shift=(0, 0)):
        """Centroid check statements of the pair and the load, each boxed to its primitive. The tail and the
        feeds set currents whose accuracy counts only through the gain and power rows, so they have none."""
        core = self.core()
        left, bottom, right, top = core["pair"][0]
        box = [left - 500 + shift[0], bottom - 500 + shift[1], right + 500 + shift[0], top + 500 + shift[1]]
        statement = {"name": f"{self.name}_pair", "kind": "npn", "sides": {"A": "OUTN", "B": "OUTP"},
                     "pattern": PAIR.pattern, "pitch_nm": PAIR.unit_pitch, "box_nm": box}
        if "/" in PAIR.pattern:
            statement["row_pitch_nm"] = PAIR.row_pitch
        return [statement, self.load_statement(shift)]

    def load_statement(self, shift=(0, 0)):
        """The load's statement. Both far ends of the load and its dummies are on VDD here, so a conducting body
        would join OUTN, VDD and OUTP; the bodies are held open and each side is found by its inner net, A1 or B1,
        which joins its two segments and has no label."""
        left, bottom, right, top = self.core()["load"][0]
        layout, placed = self.drawn_primitives()
        _, cell, trans = placed["load"]
        def drawn(layer):
            return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        bodies = sorted((body.bbox() for body in drawn(tech.POLYRES).merged().each()), key=lambda body: body.left)
        contacts = [contact.bbox().center() for contact in drawn(tech.CONT).each()]
        devices = sorted(LOAD.devices(), key=lambda device: device.x)
        if len(bodies) != len(devices):
            raise RuntimeError(f"{self.name}: the load has {len(bodies)} rppd bodies for {len(devices)} segments")
        probes = {}
        for net in ("A1", "B1"):
            # A point on an inner net: the contact beyond the end of a segment that the netlist puts on that net.
            device = next(device for device in devices if net in device.nets[:2])
            body = bodies[devices.index(device)]
            end, sign = (body.top, 1) if device.nets.index(net) == 0 else (body.bottom, -1)
            beyond = [contact for contact in contacts
                      if body.left <= contact.x <= body.right and (contact.y - end) * sign > 0]
            if not beyond:
                raise RuntimeError(f"{self.name}: no contact beyond the {net} end of the load's segment {device.name}")
            point = trans * min(beyond, key=lambda contact: abs(contact.y - end))
            probes[net] = {"layer": "Cont", "point_nm": [point.x + shift[0], point.y + shift[1]]}
        return {"name": f"{self.name}_load", "kind": "rppd", "bodies": "open", "sides": {"A": "A1", "B": "B1"},
                "dummy": "VDD", "pattern": LOAD.row, "pitch_nm": LOAD.unit_pitch, "probes": probes,
                "box_nm": [left - 500 + shift[0], bottom - 500 + shift[1], right + 500 + shift[0], top + 500 + shift[1]]}

    def placed(self, layout):
        """Each primitive drawn as a cell of its own, its labels taken off, and its placement: the tail and the pair
        centred on the axis from the bottom, and above them the load and the feeds side by side, the load
        mirrored to face the pair: {instance: ({port: (metal, x, y)}, cell, placement)}."""
        primitives = {name: primitive for name, primitive, _ in self.instances()}
        drawn = {}
        for name in ("tail", "pair", "load", "feed"):
            cell = primitives[name].draw(layout)
            drawn[name] = (take_labels(layout, cell), cell, cell.bbox())
        found, y = {}, 0
        for name in ("tail", "pair"):
            ports, cell, box = drawn[name]
            found[name] = (ports, cell, db.Trans(snap(-box.left - box.width() // 2), y - box.bottom))
            y += box.height() + GAP
        load, feed = drawn["load"][2], drawn["feed"][2]
        left = snap(-(load.width() + BAND_GAP + feed.width()) // 2)
        # The load's terminals all sit at its top, so it is mirrored to face the pair below it.
        found["load"] = (drawn["load"][0], drawn["load"][1], db.Trans(db.Trans.M0, left - load.left, y + load.top))
        found["feed"] = (drawn["feed"][0], drawn["feed"][1],
                         db.Trans(snap(left + load.width() + BAND_GAP) - feed.left, y - feed.bottom))
        return found

    def route(self, canvas):
        layout = canvas.layout
        placed = self.placed(layout)
        for _, cell, trans in placed.values():
            canvas.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        core = canvas.cell.bbox()
        tie_inner, isolation_inner = ring_boxes((core.left, core.bottom, core.right, core.top))
        wires = []

        stacks = []

        def land(instance, port, prefer):
            ports, cell, trans = placed[instance]
            local = trans.inverted() * db.Point(*prefer)
            others = [trans.inverted() * db.Point(*point) for point in stacks]
            point, level = landing(layout, cell, ports[port], (local.x, local.y), [(other.x, other.y) for other in others])
            moved = trans * db.Point(*point)
            x, y = moved.x, moved.y
            stack(canvas, x, y, level)
            stacks.append((x, y))
            return x, y

        def wire(net, *points):
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                half = WIRE // 2
                box = (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
                for other, (left, bottom, right, top) in wires:
                    if other != net and box[0] < right + WIRE_SPACE and left < box[2] + WIRE_SPACE \
                            and box[1] < top + WIRE_SPACE and bottom < box[3] + WIRE_SPACE:
                        raise RuntimeError(f"{self.name}: the Metal5 wires of {other} and {net} meet")
                wires.append((net, box))
                canvas.box(tech.METAL5, *box)

        pair_box, load_box, tail_box, feed_box = (box_of(placed[name]) for name in ("pair", "load", "tail", "feed"))
        load_x = (load_box[0] + load_box[2]) // 2
        feed_x = (feed_box[0] + feed_box[2]) // 2

        # OUTPUTS
        # Each output's load terminal and feed drop straight to the pair's collector bar below them, the two
        # outputs mirror images about the load's and the feeds' own axes; OUTN is INP's collector.
        for net, pair_port, load_port, side in (("OUTN", "CA", "TA", -1), ("OUTP", "CB", "TB", 1)):
            top = land("load", load_port, (load_x + side * OUTPUT_X, load_box[1]))
            bottom = land("pair", pair_port, (top[0], pair_box[3]))
            wire(net, bottom, (top[0], bottom[1]), top)
            if not self.exits:
                canvas.label(tech.METAL5, net, *bottom)
            drain = land("feed", net, (feed_x + side * OUTPUT_X, feed_box[1]))
            bottom = land("pair", pair_port, (drain[0], pair_box[3]))
            wire(net, bottom, (drain[0], bottom[1]), drain)
        if self.exits:
            # mirror images about the gap's centre, each from its own collector bar to the top edge
            centre = snap((load_box[2] + feed_box[0]) // 2)
            edge = isolation_inner[3] + RING_WIDTH + WELL_MARGIN - WIRE // 2
            for net, pair_port, side in (("OUTN", "CA", -1), ("OUTP", "CB", 1)):
                x = centre + side * OUTPUT_X
                bottom = land("pair", pair_port, (x, pair_box[3]))
                wire(net, bottom, (x, bottom[1]), (x, edge))
                canvas.label(tech.METAL5, net, x, edge)

        # TAIL
        emitter = land("pair", "E", (pair_box[0], (pair_box[1] + pair_box[3]) // 2))
        drain = land("tail", "E", (emitter[0], tail_box[3]))
        wire("E", emitter, (drain[0], emitter[1]), drain)
        ports, _, trans = placed["tail"]
        metal, x, y = ports["IBIAS"]
        moved = trans * db.Point(x, y)
        canvas.label(metal, "IBIAS", moved.x, moved.y)

        # FEED REFERENCE
        # The replica's drain rises past the pair's right end to the feeds' reference.
        replica = land("tail", "FREF", (tail_box[2], tail_box[3]))
        reference = land("feed", "FREF", (feed_box[2], feed_box[3]))
        x = max(replica[0], pair_box[2] + PITCH)
        wire("FREF", replica, (x, replica[1]), (x, reference[1]), reference)

        # SUPPLIES
        # The loads' far ends, the dummies and the feeds' sources each rise to the isolation ring (VDD); each
        # VSS runs out to the tie ring.
        far = [land("load", port, (load_box[2], load_box[3])) for port in ("BA", "BB")]
        dummies = land("load", "VDD", (load_box[0], load_box[3]))
        # with exits, the feeds' sources rise clear of OUTP's exit
        sources = land("feed", "VDD", (feed_box[0] + (EXIT_CLEAR if self.exits else 0), feed_box[3]))
        ring_y = isolation_inner[3] + RING_WIDTH // 2
        for point in far + [dummies, sources]:
            wire("VDD", point, (point[0], ring_y))
            stack(canvas, point[0], ring_y, 1)
        # A Metal5 bar over the ring's top joins the loads' far ends, and VDD enters it midway between them, so
        # that neither load reaches VDD through the ring.
        xs = [x for x, _ in far]
        wire("VDD", (min(xs), ring_y), (max(xs), ring_y))
        canvas.label(tech.METAL5, "VDD", snap((far[0][0] + far[1][0]) // 2), ring_y)
        # The load's substrate tie sits at its top, between the VDD wires, and rises to the tie ring.
        x, y = land("load", "VSS", (load_x, load_box[3]))
        ring_y = tie_inner[3] + RING_WIDTH // 2
        wire("VSS", (x, y), (x, ring_y))
        stack(canvas, x, ring_y, 1)
        x, y = land("tail", "VSS", ((tail_box[0] + tail_box[2]) // 4, tail_box[1]))
        ring_y = tie_inner[1] - RING_WIDTH // 2
        wire("VSS", (x, y), (x, ring_y))
        stack(canvas, x, ring_y, 1)
        # The pair's tie sits at its right end under the emitter's track, so it runs out on Metal1.
        _, x, y = placed["pair"][0]["VSS"]
        moved = placed["pair"][2] * db.Point(x, y)
        x, y = moved.x, moved.y
        canvas.box(tech.METAL1, x, y - PAD // 2, tie_inner[2] + RING_WIDTH // 2, y + PAD // 2)
        canvas.label(tech.METAL1, "VSS", tie_inner[0] - RING_WIDTH // 2, tie_inner[1] - RING_WIDTH // 2)

        # INPUTS
        for net, port in (("INP", "BA"), ("INN", "BB")):
            ports, cell, trans = placed["pair"]
            metal, x, y = ports[port]
            moved = trans * db.Point(x, y)
            canvas.label(metal, net, moved.x, moved.y)

        # RINGS
        draw_ring(canvas, "tie", tie_inner, RING_WIDTH, ring_pitch(tie_inner), "VSS")
        draw_ring(canvas, "isolation", isolation_inner, RING_WIDTH, ring_pitch(isolation_inner), "VDD")


# LAYOUT

GAP = 1500                  # between the primitives' boxes
BAND_GAP = 1500             # between the load and the feeds
WIRE = 400                  # Metal5
WIRE_SPACE = 400
PITCH = 800
OUTPUT_X = 400              # the outputs' wires either side of the axis
EXIT_CLEAR = 1000           # the feeds' VDD landing from the feed row's left end, with exits
RING_GAP = 600              # primitives' box to the tie ring's Activ
RING_SPACING = 1000         # tie ring's pSD to the isolation ring's NWell
RING_WIDTH = 600
PAD = 400
CLEAR = 300                 # a landing's pads from the shapes of other nets


def ring_pitch(inner):
    return contact_pitch(inner, RING_WIDTH)


def ring_boxes(core):
    return nested_boxes(core, RING_GAP, RING_WIDTH, RING_SPACING)


def box_of(placed):
    _, cell, trans = placed
    box = cell.bbox().transformed(trans)
    return (box.left, box.bottom, box.right, box.top)


LEVELS = [tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5]
CUTS = [tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4]


def stack(canvas, x, y, level):
    """Vias from the metal of level (1 to 4) up to Metal5 at (x, y), with a pad on every metal between."""
    for index in range(level - 1, 4):
        canvas.via(CUTS[index], VIA, x, y)
        canvas.box(LEVELS[index + 1], x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)


def landing(layout, cell, port, prefer, stacks=()):
    """The point on a port's net nearest prefer, over which a via stack to Metal5 keeps clear of every other net
    and of the stacks already placed, a lower metal counting half a micron further a level; returns
    ((x, y), level) in the cell's coordinates."""
    metal, x, y = port
    # a flat copy, so that every net is found in the cell's own coordinates and not inside a PCell
    flat = db.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(cell.name)
    copy.copy_tree(cell)
    copy.flatten(-1, True)
    layout, cell = flat, copy
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = [l2n.make_layer(layout.layer(*pair), f"m{level}") for level, pair in enumerate(LEVELS[:4], 1)]
    cuts = [l2n.make_layer(layout.layer(*pair), f"v{level}") for level, pair in enumerate(CUTS[:3], 1)]
    for layer in layers:
        l2n.connect(layer)
    for index, cut in enumerate(cuts):
        l2n.connect(cut)
        l2n.connect(layers[index], cut)
        l2n.connect(cut, layers[index + 1])
    l2n.extract_netlist()
    start = LEVELS.index(metal)
    net = l2n.probe_net(layers[start], db.Point(x, y))
    if net is None:
        raise RuntimeError(f"{cell.name}: no net under the port at ({x}, {y})")
    own = [l2n.shapes_of_net(net, layer, True) for layer in layers]
    every = [db.Region(cell.begin_shapes_rec(layout.layer(*pair))) for pair in LEVELS[:4]]
    best = None
    for level in (4, 3, 2, 1):
        # Metal1 wants its endcap all round, so a cut there sits a whole pad inside; above it a cut wants the
        # endcap at two opposite sides only, so it fits a track at the least width along either axis
        shapes = own[level - 1].merged()
        if level == 1:
            inside = shapes.sized(-(PAD // 2))
        else:
            across, along = -(VIA // 2 + 4), -(VIA // 2 + 55)   # 1 nm short of the 5 nm each side, so a centre line stays
            inside = shapes.sized(along, across, 2) + shapes.sized(across, along, 2)
        blocked = db.Region()
        for x_stack, y_stack in stacks:
            blocked.insert(db.Box(x_stack, y_stack, x_stack, y_stack).enlarged(PAD + CLEAR, PAD + CLEAR))
        for above in range(level, 4):
            blocked += (every[above] - own[above]).sized(PAD // 2 + CLEAR)
        for polygon in (inside - blocked).each():
            box = polygon.bbox()
            step_x, step_y = (GRID_NM if size < 50 else 50 for size in (box.width(), box.height()))
            for px in range(-(-box.left // GRID_NM) * GRID_NM, box.right + 1, step_x):
                for py in range(-(-box.bottom // GRID_NM) * GRID_NM, box.top + 1, step_y):
                    if polygon.inside(db.Point(px, py)):
                        # a lower landing costs a stack of vias, so it has to be nearer by half a micron a level
                        distance = abs(px - prefer[0]) + abs(py - prefer[1]) + (4 - level) * 500
                        if best is None or distance < best[0]:
                            best = (distance, ((px, py), level))
    if best:
        return best[1]
    raise RuntimeError(f"{cell.name}: no room for a via stack on the net at ({x}, {y})")
