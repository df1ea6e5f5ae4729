from dataclasses import dataclass, replace

import klayout.db as db

from gilvar import routing, tech
from gilvar.engine import Device, Primitive, pcell_library
from gilvar.placement import place
from gilvar.routing import ABOVE, BELOW, Terminal
from gilvar.units import GRID_NM, snap

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLY = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
TIES = {"sg13_lv_nmos": ("ptap1", 700), "sg13_lv_pmos": ("ntap1", 1000)}   # PCell, height; an ntap1 under 1 um breaks NBL.a
UNIT_GAP = 800            # Activ to Activ between neighbouring units
TIE_GAP = 400             # landing pads to the tie strip
ROW_GAP = 600             # between one row's lowest track and the next row's highest
WELL_MARGIN = 400         # NWell beyond a PMOS row and its tie
GATE_BAR = (180, 480)     # poly bar above the fingers, from the Activ top
GATE_CONTACT = (250, 410)
GATE_PAD = (200, 460)     # Metal1 over the gate contacts
GATE_PAD_MIN_WIDTH = 350  # 350 x 260 nm clears the Metal1 minimum area of 0.09 um2 (M1.d)
TIE_OVERHANG = 800        # tie strip beyond the row's Activ at each end, where its stubs run
TIE_STUB_INSET = 400      # tie stub centre from the row's Activ end
LANDING = (-560, -250)    # Metal1 pad under each source or drain column
LANDING_WIDTH = 300
CONTACT = 160
POLY_ENCLOSURE = 70
MIN_FINGER_UM = 0.15
MIN_LENGTH_UM = 0.13


@dataclass(frozen=True)
class UnitNets:
    drain: str
    gate: str
    source: str
    bulk: str


def finger_problem(w, l, ng):
    """Why a MOS unit of w (total, um), l and ng fingers can't be drawn, or None."""
    if not isinstance(ng, int) or ng < 1:
        return f"ng = {ng!r}: at least one finger"
    finger = w / ng
    if finger < MIN_FINGER_UM - 1e-9:
        return f"w / ng = {finger:g} um: at least {MIN_FINGER_UM} um a finger"
    if abs(finger * 100 - round(finger * 100)) > 1e-6:
        return f"w / ng = {finger:g} um: a finger must be a multiple of 10 nm, or the PCell draws no contacts"
    if l < MIN_LENGTH_UM - 1e-9 or abs(l * 200 - round(l * 200)) > 1e-6:
        return f"l = {l!r} um: at least {MIN_LENGTH_UM} um on the 5 nm grid"
    return None


def unit_device(name, model, nets, w, l, ng, x=0, y=0):
    return Device(name=name, subcircuit=model, nets=(nets.drain, nets.gate, nets.source, nets.bulk),
                  sizes=(("w", f"{w:g}u"), ("l", f"{l:g}u"), ("ng", str(ng))),
                  pcell=PCELLS[model], pcell_params=(("w", f"{w:g}u"), ("l", f"{l:g}u"), ("ng", str(ng))), x=x, y=y)


_SHAPES = {}   # (Activ width, Activ height) of a unit by (model, w, l, ng)


def unit_shape(model, w, l, ng):
    """Activ width and height of one PCell unit, nm, drawn once in a scratch layout."""
    key = (model, w, l, ng)
    if key not in _SHAPES:
        pcell_library()
        scratch = db.Layout()
        scratch.technology_name = tech.TECHNOLOGY
        probe = scratch.create_cell(PCELLS[model], tech.PCELL_LIBRARY, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        activ = probe.bbox_per_layer(scratch.layer(*tech.ACTIV))
        _SHAPES[key] = (activ.width(), activ.height())
    return _SHAPES[key]


def unit_width(model, w, l, ng):
    return unit_shape(model, w, l, ng)[0]


def unit_pitch(model, w, l, ng):
    return unit_width(model, w, l, ng) + UNIT_GAP


def draw_unit(canvas, device, pcell, row=0):
    """Gate bar, gate pad and source and drain landings of one placed unit; returns its terminals."""
    layout = canvas.layout
    base = pcell.bbox_per_layer(layout.layer(*tech.ACTIV)).top
    fingers = sorted(db.Region(pcell.begin_shapes_rec(layout.layer(*tech.GATPOLY))).merged().each(), key=lambda polygon: polygon.bbox().left)
    columns = sorted(db.Region(pcell.begin_shapes_rec(layout.layer(*tech.METAL1))).merged().each(), key=lambda polygon: polygon.bbox().left)
    x0, y0 = device.x, device.y
    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    first, last = fingers[0].bbox(), fingers[-1].bbox()
    terminals = []

    # GATE
    centres = [snap((finger.bbox().left + finger.bbox().right) / 2) for finger in fingers]
    reach = CONTACT // 2 + POLY_ENCLOSURE
    start, end = min(first.left, centres[0] - reach), max(last.right, centres[-1] + reach)
    # Under 0.3 um a finger's contacts sit in diffusion wider than its channel, and its end falls short of
    # GATE_BAR[0] above the Activ, so the bar reaches down to the fingers' own ends.
    reach_down = min(base + GATE_BAR[0], min(finger.bbox().top for finger in fingers))
    canvas.box(tech.GATPOLY, x0 + start, y0 + reach_down - GRID_NM, x0 + end, y0 + base + GATE_BAR[1])
    middle = snap((start + end) / 2)
    pad = (start, end) if end - start >= GATE_PAD_MIN_WIDTH else (middle - GATE_PAD_MIN_WIDTH // 2, middle + GATE_PAD_MIN_WIDTH // 2)
    canvas.box(tech.METAL1, x0 + pad[0], y0 + base + GATE_PAD[0], x0 + pad[1], y0 + base + GATE_PAD[1])
    for centre in centres:
        half = CONTACT // 2
        canvas.box(tech.CONT, x0 + centre - half, y0 + base + GATE_CONTACT[0], x0 + centre + half, y0 + base + GATE_CONTACT[1])
    terminals.append(Terminal(gate, x0 + middle, y0 + base + (GATE_PAD[0] + GATE_PAD[1]) // 2, ABOVE, row=row))

    # SOURCE AND DRAIN
    for index, column in enumerate(columns):
        box = column.bbox()
        centre = snap((box.left + box.right) / 2)
        half = LANDING_WIDTH // 2
        canvas.box(tech.METAL1, x0 + box.left, y0 + LANDING[1], x0 + box.right, y0 + box.bottom + GRID_NM)
        canvas.box(tech.METAL1, x0 + centre - half, y0 + LANDING[0], x0 + centre + half, y0 + LANDING[1])
        net = source if index % 2 == 0 else drain
        terminals.append(Terminal(net, x0 + centre, y0 + (LANDING[0] + LANDING[1]) // 2, BELOW, row=row))
    return terminals


# ROWS OF UNITS

def gate_top(height):
    return height + (GATE_PAD[0] + GATE_PAD[1]) // 2


def landing_y():
    return (LANDING[0] + LANDING[1]) // 2


def gate_bar_top(height):
    return height + GATE_BAR[1]


def tie_bottom(model):
    return LANDING[0] - TIE_GAP - TIES[model][1]


def units(pattern, nets, model, w, l, ng):
    """Devices of a pattern, one unit per letter, rows stacked downwards at one pitch with room for their tracks.

    nets maps each letter to its UnitNets. Every row gets the pitch of the row pair that needs most room, so that
    the drawn centroids are the pattern's centroids in unit pitches.
    """
    width, height = unit_shape(model, w, l, ng)
    slots = place(pattern, width + UNIT_GAP, 0)
    above, below = {}, {}
    for slot in slots:
        unit = nets[slot.side]
        above.setdefault(slot.row, set()).add(unit.gate)
        below.setdefault(slot.row, {SUPPLY[model]}).update((unit.drain, unit.source))
    pitch = max((-tie_bottom(model) + routing.track_span(len(below[row - 1])) + ROW_GAP
                 + gate_top(height) + routing.track_span(len(above[row])) for row in range(1, max(above) + 1)),
                default=0)
    devices, counts = [], {}
    for slot in slots:
        counts[slot.side] = counts.get(slot.side, 0) + 1
        devices.append(unit_device(f"{slot.side}{counts[slot.side]}", model, nets[slot.side], w, l, ng,
                                   x=slot.x, y=-slot.row * pitch))
    return devices


def draw(canvas, devices, model, models=None, extra=(), cells=None, straps="left", first=(), local=(), merge=False,
         compact=False, pairs=(), mirror=False):
    """Every placed unit's gate bar and landings, a tie strip under each row, the PMOS wells, and the tracks.

    models gives each row's model where rows differ (row 0 at the top); extra holds more terminals to route,
    such as the ends of a route that join a net's track. cells are the devices' placed PCells (the canvas's
    first ones by default), and straps the end beyond which straps join a net's tracks. local, merge, pairs
    and mirror are routing.route's. compact runs the first tracks over the gate pads and the landings, not
    beyond the row and its tie.
    """
    origins = sorted({device.y for device in devices}, reverse=True)
    models = models or {row: model for row in range(len(origins))}
    cells = canvas.placed[:len(devices)] if cells is None else cells
    terminals, heights = [], {}
    for device, cell in zip(devices, cells):
        row = origins.index(device.y)
        terminals += draw_unit(canvas, device, cell, row)
        heights[row] = max(heights.get(row, 0), cell.bbox_per_layer(canvas.layer(tech.ACTIV)).height())
    left = min(device.x for device in devices)
    right = max(device.x + cell.bbox_per_layer(canvas.layer(tech.ACTIV)).right for device, cell in zip(devices, cells))

    # TIES
    # A tie strip under every row keeps each diffusion within the LU.b distance of a tie. Its stubs run beyond
    # both ends of the row, where no unit's stub runs.
    rows = []
    for row, origin in enumerate(origins):
        pcell, tie_height = TIES[models[row]]
        tie = routing.tie_strip(canvas, left - TIE_OVERHANG, right + TIE_OVERHANG, origin + LANDING[0] - TIE_GAP,
                                tie_height, SUPPLY[models[row]], pcell, row)
        terminals += [replace(tie, x=left - TIE_STUB_INSET), replace(tie, x=right + TIE_STUB_INSET)]
        rows.append((origin + gate_top(heights[row]), origin + (landing_y() if compact else tie_bottom(models[row]))))

    # WELLS
    # One NWell over each run of PMOS rows
    run = []
    for row in range(len(origins) + 1):
        if row < len(origins) and models[row] == "sg13_lv_pmos":
            run.append(row)
            continue
        if run:
            top, bottom = origins[run[0]], origins[run[-1]]
            canvas.box(tech.NWELL, left - TIE_OVERHANG - WELL_MARGIN, bottom + tie_bottom("sg13_lv_pmos") - WELL_MARGIN,
                       right + TIE_OVERHANG + WELL_MARGIN, top + heights[run[0]] + GATE_BAR[1] + WELL_MARGIN)
            run = []

    return routing.route(canvas, terminals + list(extra), left, rows, right=right if straps == "right" else None,
                         first=first, local=local, merge=merge, clearance=0 if compact else routing.TRACK_CLEARANCE,
                         pairs=pairs, mirror=mirror)


class MosUnits(Primitive):
    """Shared views of the MOS primitives drawn from a pattern on the MOS engine."""

    @property
    def bulk(self):
        return SUPPLY[self.model]

    @property
    def unit_pitch(self):
        return unit_pitch(self.model, self.w, self.l, self.ng)

    @property
    def row_pitch(self):
        rows = sorted({device.y for device in self.devices()}, reverse=True)
        return rows[0] - rows[1] if len(rows) > 1 else None

    def devices(self):
        return units(self.pattern, self.nets(), self.model, self.w, self.l, self.ng)

    def route(self, canvas):
        tracks = draw(canvas, self.devices(), self.model)
        for port in self.ports:
            start, y, _ = tracks[port][0]
            canvas.label(tech.METAL3, port, start + 100, y)
