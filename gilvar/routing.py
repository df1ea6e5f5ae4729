from dataclasses import dataclass

from gilvar import tech
from gilvar.engine import Device

STUB_WIDTH = 300
TRACK_WIDTH = 400
TRACK_PITCH = 700
TRACK_CLEARANCE = 700     # from the device edge to the first track centre
STRAP_WIDTH = 400
STRAP_PITCH = 800
STRAP_CLEARANCE = 1000    # from the row's end to the first strap centre
ABOVE, BELOW = "above", "below"


VIA_PITCH = 410           # via and via space, side by side
LEVELS = {                # stub, track, strap and the cuts between them
    1: (tech.METAL1, tech.METAL2, tech.METAL3, None, tech.VIA1, tech.VIA2),
    2: (tech.METAL2, tech.METAL3, tech.METAL4, tech.VIA1, tech.VIA2, tech.VIA3),
}


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int                    # stub centre, nm
    y: int                    # centre of the device's Metal1 landing
    side: str                 # ABOVE or BELOW
    cuts: int = 1             # vias side by side on the landing
    width: int = STUB_WIDTH   # stub width


def cut_count(width):
    """Vias that fit side by side across a metal of this width, keeping the 50 nm endcap."""
    return max(1, (width - 100 + VIA_PITCH - tech.VIA1_SIZE) // VIA_PITCH)


def via_row(canvas, layer, count, x, y):
    spread = (count - 1) * VIA_PITCH // 2
    for cut in range(count):
        canvas.via(layer, tech.VIA1_SIZE, x - spread + cut * VIA_PITCH, y)


def route(canvas, terminals, left, right, top, bottom, level=2):
    """Stubs from each terminal to a track of its net above or below the row.

    Level 2 runs Metal2 stubs to Metal3 tracks, level 1 runs Metal1 stubs straight off the landings to
    Metal2 tracks. A net with tracks on both sides is joined by a strap one layer up beyond the left end.
    Returns {net: [(x_left, y_centre, x_right) of each track]}.
    """
    stub_layer, track_layer, strap_layer, landing_cut, track_cut, strap_cut = LEVELS[level]
    order = {ABOVE: [], BELOW: []}
    for terminal in terminals:
        if terminal.side not in order:
            raise ValueError(f"terminal {terminal} lies neither above nor below the row")
        if terminal.net not in order[terminal.side]:
            order[terminal.side].append(terminal.net)
    centre = {}
    for index, net in enumerate(order[ABOVE]):
        centre[ABOVE, net] = top + TRACK_CLEARANCE + index * TRACK_PITCH
    for index, net in enumerate(order[BELOW]):
        centre[BELOW, net] = bottom - TRACK_CLEARANCE - index * TRACK_PITCH

    both = [net for net in order[ABOVE] if net in order[BELOW]]
    strap = {net: left - STRAP_CLEARANCE - index * STRAP_PITCH for index, net in enumerate(both)}

    # STUBS
    for terminal in terminals:
        track = centre[terminal.side, terminal.net]
        reach = tech.VIA1_SIZE // 2 + 60
        low, high = sorted((terminal.y, track))
        half = max(terminal.width, terminal.cuts * VIA_PITCH - VIA_PITCH + tech.VIA1_SIZE + 110) // 2
        canvas.box(stub_layer, terminal.x - half, low - reach, terminal.x + half, high + reach)
        if landing_cut:
            via_row(canvas, landing_cut, terminal.cuts, terminal.x, terminal.y)
        via_row(canvas, track_cut, cut_count(2 * half), terminal.x, track)

    # TRACKS
    tracks = {}
    width = TRACK_WIDTH // 2
    for (side, net), y in centre.items():
        ends = [(terminal.x - terminal.width // 2, terminal.x + terminal.width // 2)
                for terminal in terminals if terminal.side == side and terminal.net == net]
        start, end = min(low for low, _ in ends) - 400, max(high for _, high in ends) + 400
        if net in strap:
            start = min(start, strap[net] - STRAP_WIDTH // 2)
        canvas.box(track_layer, start, y - width, end, y + width)
        tracks.setdefault(net, []).append((start, y, end))

    # STRAPS
    for net, x in strap.items():
        low, high = centre[BELOW, net], centre[ABOVE, net]
        canvas.box(strap_layer, x - STRAP_WIDTH // 2, low - width, x + STRAP_WIDTH // 2, high + width)
        canvas.via(strap_cut, tech.VIA1_SIZE, x, low)
        canvas.via(strap_cut, tech.VIA1_SIZE, x, high)
    return tracks


def tie_strip(canvas, left, right, top, height, net="VSS"):
    """A ptap1 strip from left to right whose Activ ends at top; returns the terminal on its Metal1."""
    tie = Device(name="tie", subcircuit="ptap1", nets=(net,), sizes=(), pcell="ptap1",
                 pcell_params=(("w", f"{(right - left) / 1000:g}u"), ("l", f"{height / 1000:g}u")), x=left, y=top - height)
    metal = canvas.place(tie).bbox_per_layer(canvas.layer(tech.METAL1))
    return Terminal(net, tie.x + metal.center().x, tie.y + metal.center().y, BELOW)
