from dataclasses import dataclass, replace
from fractions import Fraction

import klayout.db as db

from gilvar import routing, tech
from gilvar.engine import Device, Primitive, pcell_library
from gilvar.placement import place
from gilvar.routing import ABOVE, BELOW, Terminal
from gilvar.units import GRID_NM, snap

PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLY = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
TIES = {"sg13_lv_nmos": ("ptap1", 700), "sg13_lv_pmos": ("ntap1", 1000)}   # PCell, height; an ntap1 under 1 um breaks NBL.a
COLUMN = 300              # a unit's end column of contact diffusion, which two abutting units share
BREAK = 210               # Activ space between neighbours that share no column (Act.b)
TIE_SPACE = 500           # row's Activ to its tie strip's Activ
ROW_GAP = 600             # between one row's lowest track or tie and the next row's highest track or gate bar
WELL_MARGIN = 400         # NWell beyond a PMOS row and its tie
GATE_BAR = (180, 480)     # poly bar above the fingers, from the Activ top
GATE_CONTACT = (250, 410)
GATE_PAD = (200, 500)     # Metal1 over the gate contacts
GATE_PAD_MIN_WIDTH = 300  # 300 x 300 nm clears the Metal1 minimum area of 0.09 um2 (M1.d)
GATE_PAD_MAX_WIDTH = 1000 # a longer bar is contacted over its middle 1 um alone
TIE_OVERHANG = 800        # tie strip beyond the row's Activ at the end where its stub runs
TIE_END = 300             # tie strip beyond the row's Activ at its other end
TIE_STUB_INSET = 400      # tie stub centre from the row's Activ end
LANDING = (430, 210)      # Metal1 under a column's Via1, height and width: V1.c, V1.c1 and the 0.09 um2 of M1.d
COLUMN_METAL = 160        # Metal1 of a PCell's source or drain column
METAL1_MIN_AREA = 90000   # nm2 (M1.d)
VIA1_LANDING = 290        # Via1 and its endcaps (V1.c1)
TIE_METAL_INSET = 100     # a supply column's Metal1 ends this far under the tie strip's Activ top, inside its Metal1
LANDING_DROP = 30         # landing top under the Activ top, so that its stub keeps the Metal2 space from the gate stubs
TRACK_WIDTH = 200         # Metal3 tracks over and beside the rows, at the least width and space
TRACK_PITCH = 420
TRACK_OVERHANG = 0        # flush with the outermost stubs, which keeps the Via2 endcap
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


def unit_device(name, model, nets, w, l, ng, x=0, y=0, mirror=False):
    return Device(name=name, subcircuit=model, nets=(nets.drain, nets.gate, nets.source, nets.bulk),
                  sizes=(("w", f"{w:g}u"), ("l", f"{l:g}u"), ("ng", str(ng))),
                  pcell=PCELLS[model], pcell_params=(("w", f"{w:g}u"), ("l", f"{l:g}u"), ("ng", str(ng))), x=x, y=y,
                  mirror=mirror)


def sizes(device):
    values = dict(device.sizes)
    return float(values["w"][:-1]), float(values["l"][:-1]), int(values["ng"])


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


def device_width(device):
    return unit_width(device.subcircuit, *sizes(device))


def device_height(device):
    return unit_shape(device.subcircuit, *sizes(device))[1]


# ROWS ON ONE STRIP

def column_nets(nets, ng, mirror=False):
    """Nets of a unit's source and drain columns from left to right: source first, then every other one."""
    order = [nets[2] if index % 2 == 0 else nets[0] for index in range(ng + 1)]
    return order[::-1] if mirror else order


def finger_width(device):
    w, _, ng = sizes(device)
    return round(w * 1000) // ng


def abut(left, right, shareable):
    """Whether two neighbouring units can share the column between them: one model, one finger width, and the
    touching columns on one net that may be shared. A dummy shares only its supply."""
    if left.subcircuit != right.subcircuit or finger_width(left) != finger_width(right):
        return False
    net = column_nets(left.nets, sizes(left)[2], left.mirror)[-1]
    if net != column_nets(right.nets, sizes(right)[2], right.mirror)[0]:
        return False
    supply = SUPPLY[left.subcircuit]
    if is_dummy(left) or is_dummy(right):
        return net == supply
    return shareable is None or net in shareable or net == supply


def is_dummy(device):
    return device.name.startswith(("D", "dummy"))


def orient(row, shareable):
    """Each unit's mirror flag for the most shared columns, earliest units unmirrored on a tie; a unit of an even
    finger count has the same net on both ends, so it is never mirrored."""
    options = [(False,) if is_dummy(device) or sizes(device)[2] % 2 == 0 else (False, True) for device in row]
    best = {flag: (0, (flag,)) for flag in options[0]}
    for index in range(1, len(row)):
        step = {}
        for flag in options[index]:
            here = replace(row[index], mirror=flag)
            choices = [(score + abut(replace(row[index - 1], mirror=previous), here, shareable), path + (flag,))
                       for previous, (score, path) in best.items()]
            step[flag] = max(choices, key=lambda choice: (choice[0], [not value for value in choice[1]]))
        best = step
    _, flags = max(best.values(), key=lambda choice: (choice[0], [not value for value in choice[1]]))
    return [replace(device, mirror=flag) for device, flag in zip(row, flags)]


def strip(row, shareable=None, symmetric=False, share=True):
    """A row of units from left to right, abutting on each shared column and a BREAK apart elsewhere.

    With symmetric, a column is shared only where the column at its mirror place is shared too, so that
    the gaps read alike from both ends.
    """
    row = orient(row, shareable)
    shared = [share and abut(left, right, shareable) for left, right in zip(row, row[1:])]
    if symmetric:
        shared = [here and there for here, there in zip(shared, shared[::-1])]
    placed, x = [], 0
    for index, device in enumerate(row):
        placed.append(replace(device, x=x))
        if index < len(shared):
            x += device_width(device) + (-COLUMN if shared[index] else BREAK)
    return placed


def centre_x(device):
    return Fraction(2 * device.x + device_width(device), 2)


def centroids_meet(devices, sides):
    """Whether the units of each side letter (their names' first letter) share one centroid exactly."""
    spots = {}
    for device in devices:
        if device.name[0] in sides:
            spots.setdefault(device.name[0], []).append((centre_x(device), device.y))
    centres = {(sum(x for x, _ in points) / len(points), Fraction(sum(y for _, y in points), len(points)))
               for points in spots.values()}
    return len(centres) == 1


def units(pattern, nets, model, w, l, ng, shareable=None, sides="AB"):
    """Devices of a pattern, one unit per letter, each row one strip, rows stacked downwards at one pitch.

    nets maps each letter to its UnitNets. Columns are shared on the nets of shareable where the drawn sides
    still share a centroid: first as the planner finds them, then only in mirrored pairs, and at the last none.
    """
    slots = place(pattern, 1, 0)
    rows = {}
    counts = {}
    for slot in slots:
        counts[slot.side] = counts.get(slot.side, 0) + 1
        device = unit_device(f"{slot.side}{counts[slot.side]}", model, nets[slot.side], w, l, ng)
        rows.setdefault(slot.row, []).append(device)
    height = unit_shape(model, w, l, ng)[1]
    above = {row: {device.nets[1] for device in devices} for row, devices in rows.items()}
    below = {row: {device.nets[0] for device in devices} | {device.nets[2] for device in devices} | {SUPPLY[model]}
             for row, devices in rows.items()}
    pitch = max((row_pitch(model, height, len(below[row - 1]), model, height, len(above[row]))
                 for row in range(1, len(rows))), default=0)
    for symmetric, share in ((False, True), (True, True), (True, False)):
        devices = [replace(device, y=-row * pitch) for row in sorted(rows)
                   for device in strip(rows[row], shareable, symmetric, share)]
        if centroids_meet(devices, sides):
            break
    return devices


def columns_nm(devices):
    """x of each unit's centre from its row's first unit's, row by row from the top, nm."""
    rows = {}
    for device in devices:
        rows.setdefault(device.y, []).append(device)
    offsets = []
    for y in sorted(rows, reverse=True):
        row = sorted(rows[y], key=lambda device: device.x)
        first = centre_x(row[0])
        offsets.append([int(centre_x(device) - first) if (centre_x(device) - first).denominator == 1
                         else float(centre_x(device) - first) for device in row])
    return offsets


# ROW GEOMETRY, nm from the row's origin (its Activ bottom)

def landing_y(height):
    """Centre of the Via1 on each source and drain column, near the Activ top."""
    return height - LANDING_DROP - LANDING[0] // 2


def gate_top(height):
    return height + (GATE_PAD[0] + GATE_PAD[1]) // 2


def gate_bar_top(height):
    return height + GATE_BAR[1]


def tie_bottom(model):
    return -TIE_SPACE - TIES[model][1]


def lowest(model, height, below):
    """Lowest edge of a row's tie or of the tracks over and below it."""
    return min(tie_bottom(model), landing_y(height) - (below - 1) * TRACK_PITCH - TRACK_WIDTH // 2)


def highest(model, height, above):
    """Highest edge of a row's gate bar, its NWell or its gate tracks."""
    well = WELL_MARGIN if model == "sg13_lv_pmos" else 0
    return max(gate_bar_top(height) + well, gate_top(height) + (above - 1) * TRACK_PITCH + TRACK_WIDTH // 2)


def row_pitch(upper_model, upper_height, below, lower_model, lower_height, above, gap=ROW_GAP):
    """Origin to origin of two rows: upper_height is the upper row's shortest unit, whose landing its tracks
    start from, and lower_height the lower row's tallest."""
    return -lowest(upper_model, upper_height, below) + gap + highest(lower_model, lower_height, above)


# DRAWING

def unit_geometry(canvas, device, cell):
    """Fingers as (left, right, top) and columns as (left, right, net) of a placed unit, in the canvas's nm."""
    layout = canvas.layout
    activ = cell.bbox_per_layer(layout.layer(*tech.ACTIV))
    fingers = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*tech.GATPOLY))).merged().each()]
    metal = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*tech.METAL1))).merged().each()]
    fingers.sort(key=lambda box: box.left)
    metal.sort(key=lambda box: box.left)
    nets = column_nets(device.nets, len(fingers))
    across = activ.left + activ.right

    def placed(left, right):
        if device.mirror:
            left, right = across - right, across - left
        return device.x + left, device.x + right

    finger_boxes = sorted((*placed(box.left, box.right), device.y + box.top) for box in fingers)
    column_boxes = sorted((*placed(box.left, box.right), net) for box, net in zip(metal, nets))
    return finger_boxes, column_boxes


def draw_gates(canvas, group, top, row, tie=None):
    """One poly bar over the fingers of a run of neighbouring units of one gate net, its contacts and its pad;
    returns the pad's terminal. With tie, the x and Activ top of a supply column under the run, the pad reaches
    over that column and drops onto it on Metal1 instead, and there is no terminal."""
    fingers = [finger for _, fingers in group for finger in fingers]
    net = group[0][0].nets[1]
    centres = [snap((left + right) / 2) for left, right, _ in fingers]
    reach = CONTACT // 2 + POLY_ENCLOSURE
    start, end = min(fingers[0][0], centres[0] - reach), max(fingers[-1][1], centres[-1] + reach)
    # A finger that ends short of the bar, under 0.3 um wide or on a lower Activ than the run's tallest,
    # rises to it on its own width.
    canvas.box(tech.GATPOLY, start, top + GATE_BAR[0], end, top + GATE_BAR[1])
    for left, right, finger_top in fingers:
        if finger_top < top + GATE_BAR[0] + GRID_NM:
            canvas.box(tech.GATPOLY, left, finger_top - GRID_NM, right, top + GATE_BAR[0] + GRID_NM)
    middle = snap((start + end) / 2)
    pad = (start, end) if end - start >= GATE_PAD_MIN_WIDTH else (middle - GATE_PAD_MIN_WIDTH // 2, middle + GATE_PAD_MIN_WIDTH // 2)
    # A long bar is contacted near its middle alone: its Metal1 would cost more than the poly's resistance.
    if pad[1] - pad[0] > GATE_PAD_MAX_WIDTH:
        nearest = sorted(centres, key=lambda centre: abs(centre - middle))[:max(1, len([
            centre for centre in centres if abs(centre - middle) <= GATE_PAD_MAX_WIDTH // 2]))]
        centres = sorted(nearest)
        reach = CONTACT // 2 + POLY_ENCLOSURE
        pad = (min(centres[0] - reach, middle - GATE_PAD_MIN_WIDTH // 2), max(centres[-1] + reach, middle + GATE_PAD_MIN_WIDTH // 2))
    if tie is not None:
        tie, column_top = tie
        pad = (min(pad[0], tie - COLUMN_METAL // 2), max(pad[1], tie + COLUMN_METAL // 2))
        canvas.box(tech.METAL1, tie - COLUMN_METAL // 2, column_top - COLUMN_METAL, tie + COLUMN_METAL // 2,
                   top + GATE_PAD[0])
    canvas.box(tech.METAL1, pad[0], top + GATE_PAD[0], pad[1], top + GATE_PAD[1])
    for centre in centres:
        half = CONTACT // 2
        canvas.box(tech.CONT, centre - half, top + GATE_CONTACT[0], centre + half, top + GATE_CONTACT[1])
    if tie is not None:
        return None
    return Terminal(net, middle, top + (GATE_PAD[0] + GATE_PAD[1]) // 2, ABOVE, row=row)


def draw_row(canvas, devices, cells, row, order=(), mirror=False):
    """Gate bars and pads of each run of one gate net and a landing on every source and drain column;
    returns the row's terminals and the top and bottom its tracks start from.

    Source and drain nets take their tracks over the row in the order given, then as they are met from the
    left (from the right where mirror is set), and a column lands on its net's track where that track lies
    on the column, near the column's top elsewhere.
    """
    placed = sorted(zip(devices, cells), key=lambda pair: pair[0].x)
    geometry = [(device, *unit_geometry(canvas, device, cell)) for device, cell in placed]
    origin = devices[0].y
    top = origin + max(device_height(device) for device in devices)
    terminals = []

    # GATES
    # A run of neighbours on one gate net shares one bar, which stands at the tallest of their Activ tops.
    runs = []
    for device, fingers, _ in geometry:
        if runs and runs[-1][-1][0].nets[1] == device.nets[1]:
            runs[-1].append((device, fingers))
        else:
            runs.append([(device, fingers)])
    # A run whose gates are on the supply drops onto its outermost supply column, on the side away from the row.
    supply = SUPPLY[devices[0].subcircuit]
    middle = (placed[0][0].x + placed[-1][0].x + device_width(placed[-1][0])) / 2
    columns_of = {id(device): columns for device, _, columns in geometry}
    for run in runs[::-1] if mirror else runs:
        ties = [(snap((left + right) / 2), origin + device_height(device)) for device, _ in run
                for left, right, net in columns_of[id(device)] if net == supply and device.nets[1] == supply]
        tie = max(ties, key=lambda tie: abs(tie[0] - middle)) if ties else None
        terminal = draw_gates(canvas, run, origin + max(device_height(device) for device, _ in run), row, tie)
        if terminal is not None:
            terminals.append(terminal)

    # SOURCE AND DRAIN
    # Supply columns drop onto the tie strip on Metal1; every other column lands a Via1 on its net's track
    # or near its top.
    seen, columns = set(), []
    for device, _, unit_columns in geometry:
        for left, right, net in unit_columns:
            centre = snap((left + right) / 2)
            if (centre, net) in seen:
                continue
            seen.add((centre, net))
            if net == supply:
                canvas.box(tech.METAL1, centre - COLUMN_METAL // 2, origin - TIE_SPACE - TIE_METAL_INSET,
                           centre + COLUMN_METAL // 2, origin + COLUMN_METAL)
                continue
            columns.append((centre, net, device_height(device)))
    met = list(order)
    for _, net, _ in sorted(columns, key=lambda column: -column[0] if mirror else column[0]):
        if net not in met:
            met.append(net)
    met = [net for net in met if any(net == column_net for _, column_net, _ in columns)]
    bottom = origin + min((landing_y(column_height) for _, _, column_height in columns),
                          default=landing_y(max(device_height(device) for device in devices)))
    width, height = LANDING[1], LANDING[0]
    for centre, net, column_height in sorted(columns, key=lambda column: (met.index(column[1]),
                                                                          -column[0] if mirror else column[0])):
        # A column of 0.09 um2 of Metal1 by itself needs the cut's endcaps alone.
        half = (VIA1_LANDING if column_height * COLUMN_METAL >= METAL1_MIN_AREA else height) // 2
        y = bottom - met.index(net) * TRACK_PITCH
        if not origin + half <= y <= origin + landing_y(column_height):
            y = origin + landing_y(column_height)
        canvas.box(tech.METAL1, centre - width // 2, y - half, centre + width // 2, y + half)
        terminals.append(Terminal(net, centre, y, BELOW, row=row))
    height = max(device_height(device) for device in devices)
    gate_level = max([terminal.y for terminal in terminals if terminal.side == ABOVE], default=origin + gate_top(height))
    return terminals, (gate_level, bottom), top


def draw(canvas, devices, model, models=None, extra=(), cells=None, straps="left", first=(), local=(), merge=False,
         compact=True, pairs=(), mirror=False, order=()):
    """Every row's gates and landings, a tie strip under each row, the PMOS wells, and the tracks.

    Source and drain tracks run over the row from its landings down, gate tracks from its gate pads up.
    models gives each row's model where rows differ (row 0 at the top); extra holds more terminals to route,
    such as the ends of a route that join a net's track. cells are the devices' placed PCells (the canvas's
    first ones by default), and straps the end beyond which straps join a net's tracks. local, merge, pairs
    and mirror are routing.route's; mirror also meets the nets from the right, so that a mirrored group's tracks
    stack as its image's do. order gives the source and drain nets' tracks from the row down.
    """
    origins = sorted({device.y for device in devices}, reverse=True)
    models = models or {row: model for row in range(len(origins))}
    cells = canvas.placed[:len(devices)] if cells is None else cells
    terminals, rows, tops = [], [], {}
    for row, origin in enumerate(origins):
        members = [(device, cell) for device, cell in zip(devices, cells) if device.y == origin]
        found, levels, tops[row] = draw_row(canvas, [device for device, _ in members], [cell for _, cell in members], row,
                                            order, mirror)
        terminals += found
        rows.append(levels)
    left = min(device.x for device in devices)
    right = max(device.x + device_width(device) for device in devices)

    # TIES
    # A tie strip under every row keeps each diffusion within the LU.b distance of a tie. The supply columns
    # drop onto it, and its one stub runs beyond the row's end on the straps' side, where no unit's stub runs.
    for row, origin in enumerate(origins):
        members = [device for device in devices if device.y == origin]
        row_left = min(device.x for device in members)
        row_right = max(device.x + device_width(device) for device in members)
        pcell, tie_height = TIES[models[row]]
        if straps == "right":
            ends, stub = (row_left - TIE_END, row_right + TIE_OVERHANG), row_right + TIE_STUB_INSET
        else:
            ends, stub = (row_left - TIE_OVERHANG, row_right + TIE_END), row_left - TIE_STUB_INSET
        tie = routing.tie_strip(canvas, *ends, origin - TIE_SPACE, tie_height, SUPPLY[models[row]], pcell, row)
        terminals.append(replace(tie, x=stub))

    # WELLS
    # One NWell over each run of PMOS rows
    run = []
    for row in range(len(origins) + 1):
        if row < len(origins) and models[row] == "sg13_lv_pmos":
            run.append(row)
            continue
        if run:
            top, bottom = tops[run[0]], origins[run[-1]]
            near, far = (TIE_END, TIE_OVERHANG) if straps == "right" else (TIE_OVERHANG, TIE_END)
            canvas.box(tech.NWELL, left - near - WELL_MARGIN, bottom + tie_bottom("sg13_lv_pmos") - WELL_MARGIN,
                       right + far + WELL_MARGIN, top + GATE_BAR[1] + WELL_MARGIN)
            run = []

    return routing.route(canvas, terminals + list(extra), left, rows, right=right if straps == "right" else None,
                         first=first, local=local, merge=merge, clearance=0, pairs=pairs, mirror=mirror,
                         width=TRACK_WIDTH, pitch=TRACK_PITCH, overhang=TRACK_OVERHANG, pack=True)


class MosUnits(Primitive):
    """Shared views of the MOS primitives drawn from a pattern on the MOS engine."""

    sides = "AB"

    @property
    def bulk(self):
        return SUPPLY[self.model]

    @property
    def row_pitch(self):
        rows = sorted({device.y for device in self.devices()}, reverse=True)
        return rows[0] - rows[1] if len(rows) > 1 else None

    def shareable(self):
        """Nets that both sides' units carry: the only columns two units may share, so that neither side
        gains or loses a column on its own nets."""
        nets = self.nets()
        first, second = ({nets[side].drain, nets[side].source} for side in self.sides)
        return (first & second) | {self.bulk}

    def devices(self):
        return units(self.pattern, self.nets(), self.model, self.w, self.l, self.ng, self.shareable(), self.sides)

    def columns_nm(self):
        return columns_nm(self.devices())

    def track_order(self):
        """Source and drain tracks from the row down: one side's drain and own source, the nets both sides
        share, the other side's own source and drain, so that each side's nets lie alike about the shared ones."""
        nets = self.nets()
        first, second = (nets[side] for side in self.sides)
        shared = [net for net in (first.source, first.drain) if net in (second.source, second.drain)]
        own = lambda unit: [net for net in (unit.drain, unit.source) if net not in shared]
        order = own(first) + shared + own(second)[::-1]
        return [net for index, net in enumerate(order) if net != self.bulk and net not in order[:index]]

    def route(self, canvas):
        tracks = draw(canvas, self.devices(), self.model, local=set(self.ports) - {self.bulk}, order=self.track_order())
        for port in self.ports:
            start, y, _ = tracks[port][0]
            canvas.label(tech.METAL3, port, start + 100, y)
