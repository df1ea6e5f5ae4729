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


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int          # stub centre, nm
    y: int          # Via1 centre on the device's Metal1 landing
    side: str       # ABOVE or BELOW


def route(canvas, terminals, left, right, top, bottom):
    """Metal2 stubs from each terminal to a Metal3 track of its net above or below the row.

    A net with tracks on both sides is joined by a Metal4 strap beyond the left end of the row.
    Returns {net: [(x_left, y_centre, x_right) of each track]}.
    """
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
    half = STUB_WIDTH // 2
    for terminal in terminals:
        track = centre[terminal.side, terminal.net]
        reach = tech.VIA1_SIZE // 2 + 60
        low, high = sorted((terminal.y, track))
        canvas.box(tech.METAL2, terminal.x - half, low - reach, terminal.x + half, high + reach)
        canvas.via(tech.VIA1, tech.VIA1_SIZE, terminal.x, terminal.y)
        canvas.via(tech.VIA2, tech.VIA2_SIZE, terminal.x, track)

    # TRACKS
    tracks = {}
    width = TRACK_WIDTH // 2
    for (side, net), y in centre.items():
        xs = [terminal.x for terminal in terminals if terminal.side == side and terminal.net == net]
        start, end = min(xs) - half - 100, max(xs) + half + 100
        if net in strap:
            start = min(start, strap[net] - STRAP_WIDTH // 2)
        canvas.box(tech.METAL3, start, y - width, end, y + width)
        tracks.setdefault(net, []).append((start, y, end))

    # STRAPS
    for net, x in strap.items():
        low, high = centre[BELOW, net], centre[ABOVE, net]
        canvas.box(tech.METAL4, x - STRAP_WIDTH // 2, low - width, x + STRAP_WIDTH // 2, high + width)
        canvas.via(tech.VIA3, tech.VIA3_SIZE, x, low)
        canvas.via(tech.VIA3, tech.VIA3_SIZE, x, high)
    return tracks


def tie_strip(canvas, left, right, top, height, net="VSS"):
    """A ptap1 strip from left to right whose Activ ends at top; returns the terminal on its Metal1."""
    tie = Device(name="tie", subcircuit="ptap1", nets=(net,), sizes=(), pcell="ptap1",
                 pcell_params=(("w", f"{(right - left) / 1000:g}u"), ("l", f"{height / 1000:g}u")), x=left, y=top - height)
    metal = canvas.place(tie).bbox_per_layer(canvas.layer(tech.METAL1))
    return Terminal(net, tie.x + metal.center().x, tie.y + metal.center().y, BELOW)
