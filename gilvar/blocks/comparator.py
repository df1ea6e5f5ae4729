"""The comparator: the preamplifier and the latch and buffer on one vertical axis, joined by one shielded route."""
import functools
from dataclasses import dataclass

import klayout.db as db

from gilvar import tech
from gilvar.blocks import latch_buffer, preamp
from gilvar.blocks.block import Block, take_labels
from gilvar.blocks.latch_buffer import LatchBuffer
from gilvar.blocks.preamp import Preamp, landing, stack
from gilvar.primitives.diff_route import VIA as ROUTE_VIA, VIA_ENCLOSURE, DiffRoute

PREAMP = Preamp("comparator_preamp", exits=True)
LATCH = LatchBuffer("latch_buffer")


@dataclass(frozen=True)
class Comparator(Block):
    ports = ("INP", "INN", "CLK", "IBIAS", "OUTP", "OUTN", "VDD", "VSS")

    def instances(self):
        """(instance name, block, {block port: comparator net}). The preamplifier's outputs are P and N."""
        return [
            ("preamp", PREAMP, {"INP": "INP", "INN": "INN", "OUTP": "P", "OUTN": "N", "IBIAS": "IBIAS", "VDD": "VDD",
                                "VSS": "VSS"}),
            ("latch", LATCH, {"INP": "P", "INN": "N", "CLK": "CLK", "OUTP": "OUTP", "OUTN": "OUTN", "VDD": "VDD",
                              "VSS": "VSS"}),
        ]

    def devices(self):
        return []

    # LAYOUT

    @functools.cache
    def plan(self):
        """Both stages drawn once, their labels taken off, and where they stand:
        (layout, {name: (ports, cell, placement, the shift that drawing gave the cell)}).

        The preamplifier stands at the bottom. The latch and buffer stands above it turned upside down, so that its
        input row faces the preamplifier, with its own axis on the axis of the preamplifier's exits.
        """
        layout = db.Layout()
        layout.dbu = 0.001
        return layout, self.placed(layout)

    def placed(self, layout):
        drawn = {}
        for name, block in (("preamp", PREAMP), ("latch", LATCH)):
            cell, shift = block.drawn(layout)
            drawn[name] = (take_labels(layout, cell), cell, shift)
        ports, cell, shift = drawn["preamp"]
        found = {"preamp": (ports, cell, db.Trans(0, 0), shift)}
        axis = (ports["OUTP"][1] + ports["OUTN"][1]) // 2
        top = cell.bbox().top
        ports, cell, shift = drawn["latch"]
        # M0 turns the cell about y = 0; the latch's own axis is at x = shift[0] in its cell
        found["latch"] = (ports, cell, db.Trans(db.Trans.M0, axis - shift[0], top + STAGE_GAP + cell.bbox().top), shift)
        return found

    def axis(self):
        ports = self.plan()[1]["preamp"][0]
        return (ports["OUTP"][1] + ports["OUTN"][1]) // 2

    @functools.cache
    def landings(self):
        """Where the latch's input nets take a via stack nearest the route's halves:
        {net: ((x, y) in the comparator, nm, the metal level there)}."""
        layout, placed = self.plan()
        ports, cell, trans, _ = placed["latch"]
        axis = self.axis()
        found = {}
        for net, side in (("INP", 1), ("INN", -1)):
            local = trans.inverted() * db.Point(axis + side * ROUTE_X, cell.bbox().top)
            point, level = landing(layout, cell, ports[net], (local.x, local.y))
            moved = trans * db.Point(*point)
            found[net] = ((moved.x, moved.y), level)
        return found

    @functools.cache
    def route_primitive(self):
        """The shielded route on Metal4 from above the preamplifier to below the latch's input tracks, its shield
        strapped at the preamplifier's end."""
        layout, placed = self.plan()
        start = placed["preamp"][1].bbox().top + JOG
        lowest = min(y for (_, y), _ in self.landings().values())
        end = lowest - END_CLEAR
        x = self.axis() + ROUTE_X
        return DiffRoute(f"{self.name}_route", points=((x / 1000, start / 1000), (x / 1000, end / 1000)),
                         axis=self.axis() / 1000, layer=ROUTE_LAYER, width=WIRE / 1000, gap=0.3, shield_width=0.4,
                         strap="start")

    def route(self, canvas):
        layout = canvas.layout
        placed = self.placed(layout)
        for _, cell, trans, _ in placed.values():
            canvas.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        route = self.route_primitive()
        strap = route.route(canvas, labels=False)
        axis = self.axis()
        (_, y_start), (_, y_end) = route.points_nm()
        pports = placed["preamp"][0]
        half = WIRE // 2

        # PREAMPLIFIER TO ROUTE
        # Each exit rises on Metal5 past the preamplifier's edge and drops to a Metal3 jog, which turns out under
        # its half and rises into the half's start on a Via3, so that beyond the start the net goes on in other
        # metal; the two jogs are mirror images of each other.
        jog_y = y_start - JOG_DROP
        via_y = y_start + ROUTE_VIA // 2 + VIA_ENCLOSURE
        for net, side in (("OUTP", 1), ("OUTN", -1)):
            _, x, y = pports[net]
            x_half = axis + side * ROUTE_X
            canvas.box(tech.METAL5, x - half, y - half, x + half, jog_y + half)
            stack(canvas, x, jog_y, 3)
            left, right = sorted((x, x_half))
            canvas.box(tech.METAL3, left - half, jog_y - half, right + half, jog_y + half)
            canvas.box(tech.METAL3, x_half - half, jog_y - half, x_half + half, via_y + half)
            canvas.via(tech.VIA3, ROUTE_VIA, x_half, via_y)

        # ROUTE TO LATCH
        # Each half rises on a Via4 at its end and runs on Metal5 to its input net's landing, where a via stack
        # drops to the net.
        via_y = y_end - ROUTE_VIA // 2 - VIA_ENCLOSURE
        for side, ((x, y), level) in zip((1, -1), self.landings().values()):
            x_half = axis + side * ROUTE_X
            canvas.via(tech.VIA4, ROUTE_VIA, x_half, via_y)
            canvas.box(tech.METAL5, x_half - half, via_y - half, x_half + half, y + half)
            left, right = sorted((x, x_half))
            canvas.box(tech.METAL5, left - half, y - half, right + half, y + half)
            stack(canvas, x, y, level)

        # SUPPLIES
        # The shield strap runs out on Metal5 to the left, down to the preamplifier's tie ring and up to the latch's
        # tie ring; VDD runs from the latch's PMOS row down the right to the preamplifier's isolation ring.
        lports, lcell, ltrans, lshift = placed["latch"]
        inner = LATCH.ring_inner(LATCH.core()[0])
        latch_ring = db.Box(inner[0] + lshift[0], inner[1] + lshift[1], inner[2] + lshift[0],
                            inner[3] + lshift[1]).transformed(ltrans)
        ring_x = latch_ring.left - latch_buffer.RING_WIDTH // 2
        ring_bottom = latch_ring.bottom - latch_buffer.RING_WIDTH // 2
        pcore = [box for box, _ in PREAMP.core().values()]
        pshift = placed["preamp"][3]
        core = (min(b[0] for b in pcore), min(b[1] for b in pcore), max(b[2] for b in pcore), max(b[3] for b in pcore))
        tie_inner, isolation_inner = preamp.ring_boxes(core)
        tie_x = tie_inner[0] - preamp.RING_WIDTH // 2 + pshift[0]
        tie_y = tie_inner[3] - SUPPLY_DROP + pshift[1]
        strap_y = (strap[1] + strap[3]) // 2
        canvas.box(tech.METAL5, tie_x - half, strap_y - half, strap[0], strap_y + half)
        canvas.box(tech.METAL5, tie_x - half, tie_y - half, tie_x + half, ring_bottom + half)
        canvas.box(tech.METAL5, tie_x - half, ring_bottom - half, ring_x + half, ring_bottom + half)
        stack(canvas, tie_x, tie_y, 1)
        stack(canvas, ring_x, ring_bottom, 1)
        point, level = landing(layout, lcell, lports["VDD"], (lcell.bbox().right, lcell.bbox().bottom))
        vdd = ltrans * db.Point(*point)
        stack(canvas, vdd.x, vdd.y, level)
        iso_x = isolation_inner[2] + preamp.RING_WIDTH // 2 + pshift[0]
        iso_y = isolation_inner[3] + preamp.RING_WIDTH // 2 + pshift[1]
        canvas.box(tech.METAL5, vdd.x - half, vdd.y - half, iso_x + half, vdd.y + half)
        canvas.box(tech.METAL5, iso_x - half, iso_y - half, iso_x + half, vdd.y + half)
        stack(canvas, iso_x, iso_y, 1)

        # PORTS
        for net, block, port in (("INP", "preamp", "INP"), ("INN", "preamp", "INN"), ("IBIAS", "preamp", "IBIAS"),
                                 ("VDD", "preamp", "VDD"), ("VSS", "preamp", "VSS"), ("CLK", "latch", "CLK"),
                                 ("OUTP", "latch", "OUTP"), ("OUTN", "latch", "OUTN")):
            ports, _, trans, _ = placed[block]
            metal, x, y = ports[port]
            point = trans * db.Point(x, y)
            canvas.label(metal, net, point.x, point.y)


    # OWN CHECKS

    def stage_trans(self, name, shift):
        """The placement of a stage's own drawn coordinates (before its cell was moved) in the comparator as drawn."""
        _, _, trans, own = self.plan()[1][name]
        return db.Trans(shift[0], shift[1]) * trans * db.Trans(own[0], own[1])

    def statements(self, shift=(0, 0)):
        """Rings check statements of both stages, each moved and turned to where it stands."""
        found = []
        for name, block in (("preamp", PREAMP), ("latch", LATCH)):
            trans = self.stage_trans(name, shift)
            for statement in block.statements():
                found.append(statement | {"name": f"{self.name}_{statement['name']}",
                                          "guarded": um_box(statement["guarded"], trans),
                                          "outer": um_box(statement["outer"], trans)})
        return found

    def centroid_statements(self, shift=(0, 0)):
        """Centroid check statements of both stages' matched primitives, moved and turned to where they stand (each
        statement's columns are offsets within its one row, which neither move nor turn)."""
        found = []
        for name, block in (("preamp", PREAMP), ("latch", LATCH)):
            trans = self.stage_trans(name, shift)
            for statement in block.centroid_statements():
                moved = statement | {"name": f"{self.name}_{statement['name']}",
                                     "box_nm": nm_box(statement["box_nm"], trans)}
                if "probes" in statement:
                    moved["probes"] = {net: probe | {"point_nm": nm_point(probe["point_nm"], trans)}
                                       for net, probe in statement["probes"].items()}
                if name == "preamp" and statement["kind"] == "npn":
                    # The preamplifier's outputs carry no label here, so each is found by a point on its exit.
                    ports = self.plan()[1]["preamp"][0]
                    moved["probes"] = {net: {"layer": "Metal5", "point_nm": [ports[net][1] + shift[0],
                                                                             ports[net][2] + shift[1]]}
                                       for net in ("OUTP", "OUTN")}
                found.append(moved)
        return found

    def route_statements(self, shift=(0, 0)):
        """The route's statement: its halves found by points on them, its shield by the VSS label."""
        route = self.route_primitive()
        (x, y_start), (_, y_end) = route.points_nm()
        axis = self.axis()
        middle = (y_start + y_end) // 2 + shift[1]
        probes = {"P": {"layer": route.layer, "point_nm": [x + shift[0], middle]},
                  "N": {"layer": route.layer, "point_nm": [2 * axis - x + shift[0], middle]}}
        return [{"name": route.name, "layer": route.layer, "width_nm": round(route.width * 1000),
                 "gap_nm": round(route.gap * 1000), "halves": {"P": "P", "N": "N"}, "shield": "VSS", "probes": probes}]


def nm_point(point, trans):
    moved = trans * db.Point(*point)
    return [moved.x, moved.y]


def nm_box(box, trans):
    moved = db.Box(*box).transformed(trans)
    return [moved.left, moved.bottom, moved.right, moved.top]


def um_box(box, trans):
    return [value / 1000 for value in nm_box([round(value * 1000) for value in box], trans)]


# LAYOUT

ROUTE_LAYER = "Metal4"
ROUTE_X = 1100              # each half's centre from the axis
STAGE_GAP = 1500            # the preamplifier's box to the latch's
JOG = 900                   # the route's start above the preamplifier's box
JOG_DROP = 450              # the Metal4 jogs' centre line below the route's start
END_CLEAR = 600             # the route's end below the lowest input landing
WIRE = 400                  # Metal5
SUPPLY_DROP = 1500          # VSS's stack on the preamplifier's tie ring, below its top corner
