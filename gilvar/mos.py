from dataclasses import dataclass

import klayout.db as db

from gilvar import tech
from gilvar.engine import Device
from gilvar.routing import ABOVE, BELOW, Terminal
from gilvar.units import GRID_NM, snap

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
UNIT_GAP = 800            # Activ to Activ between neighbouring units
GATE_BAR = (180, 480)     # poly bar above the fingers, from the Activ top
GATE_CONTACT = (250, 410)
GATE_PAD = (200, 460)     # Metal1 over the gate contacts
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


def unit_device(name, model, nets, w, l, ng, x=0):
    return Device(name=name, subcircuit=model, nets=(nets.drain, nets.gate, nets.source, nets.bulk),
                  sizes=(("w", f"{w:g}u"), ("l", f"{l:g}u"), ("ng", str(ng))),
                  pcell=PCELLS[model], pcell_params=(("w", f"{w:g}u"), ("l", f"{l:g}u"), ("ng", str(ng))), x=x)


_WIDTHS = {}


def unit_width(model, w, l, ng):
    """Activ width of one PCell unit, nm, drawn once in a scratch layout."""
    key = (model, w, l, ng)
    if key not in _WIDTHS:
        from gilvar.engine import pcell_library
        pcell_library()
        scratch = db.Layout()
        scratch.technology_name = tech.TECHNOLOGY
        probe = scratch.create_cell(PCELLS[model], tech.PCELL_LIBRARY, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
        _WIDTHS[key] = probe.bbox_per_layer(scratch.layer(*tech.ACTIV)).width()
    return _WIDTHS[key]


def draw_unit(canvas, device, pcell):
    """Gate bar, gate pad and source and drain landings of one placed unit; returns its terminals."""
    layout = canvas.layout
    activ = pcell.bbox_per_layer(layout.layer(*tech.ACTIV))
    height = activ.height()
    fingers = sorted(db.Region(pcell.begin_shapes_rec(layout.layer(*tech.GATPOLY))).each(), key=lambda polygon: polygon.bbox().left)
    columns = sorted(db.Region(pcell.begin_shapes_rec(layout.layer(*tech.METAL1))).each(), key=lambda polygon: polygon.bbox().left)
    x0, y0 = device.x, device.y
    drain, gate, source = device.nets[0], device.nets[1], device.nets[2]
    first, last = fingers[0].bbox(), fingers[-1].bbox()
    terminals = []

    # GATE
    centres = [snap((finger.bbox().left + finger.bbox().right) / 2) for finger in fingers]
    reach = CONTACT // 2 + POLY_ENCLOSURE
    start, end = min(first.left, centres[0] - reach), max(last.right, centres[-1] + reach)
    canvas.box(tech.GATPOLY, x0 + start, y0 + height + GATE_BAR[0] - GRID_NM, x0 + end, y0 + height + GATE_BAR[1])
    canvas.box(tech.METAL1, x0 + start, y0 + height + GATE_PAD[0], x0 + end, y0 + height + GATE_PAD[1])
    for centre in centres:
        half = CONTACT // 2
        canvas.box(tech.CONT, x0 + centre - half, y0 + height + GATE_CONTACT[0], x0 + centre + half, y0 + height + GATE_CONTACT[1])
    middle = snap((start + end) / 2)
    terminals.append(Terminal(gate, x0 + middle, y0 + height + (GATE_PAD[0] + GATE_PAD[1]) // 2, ABOVE))

    # SOURCE AND DRAIN
    for index, column in enumerate(columns):
        box = column.bbox()
        centre = snap((box.left + box.right) / 2)
        half = LANDING_WIDTH // 2
        canvas.box(tech.METAL1, x0 + box.left, y0 + LANDING[1], x0 + box.right, y0 + box.bottom + GRID_NM)
        canvas.box(tech.METAL1, x0 + centre - half, y0 + LANDING[0], x0 + centre + half, y0 + LANDING[1])
        net = source if index % 2 == 0 else drain
        terminals.append(Terminal(net, x0 + centre, y0 + (LANDING[0] + LANDING[1]) // 2, BELOW))
    return terminals
