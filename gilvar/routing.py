from dataclasses import dataclass

from gilvar import tech
from gilvar.engine import Device
from gilvar.units import GRID_NM

STUB_WIDTH = 300
TRACK_WIDTH = 400
TRACK_PITCH = 700
TRACK_CLEARANCE = 700     # from the device edge to the first track centre
STRAP_WIDTH = 400
STRAP_PITCH = 800
STRAP_CLEARANCE = 1000    # from the row's end to the first strap centre
ABOVE, BELOW = "above", "below"
STUB_SPACE = tech.METAL2_MIN_SPACE   # between stubs of different nets
STUB_AREA = tech.METAL_MIN_AREA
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
    width: int = STUB_WIDTH   # stub width
    row: int = 0
    landing: bool = True      # a cut down to a Metal1 landing at (x, y)


def cut_count(width):
    """Vias that fit side by side across a metal of this width, keeping the 50 nm endcap."""
    return max(1, (width - 100 + VIA_PITCH - tech.VIA1_SIZE) // VIA_PITCH)


def via_row(canvas, layer, count, x, y):
    spread = (count - 1) * VIA_PITCH // 2
    for cut in range(count):
        canvas.via(layer, tech.VIA1_SIZE, x - spread + cut * VIA_PITCH, y)


def track_span(count, clearance=TRACK_CLEARANCE):
    """Height from a row's edge to the far edge of its outermost track."""
    return clearance + (count - 1) * TRACK_PITCH + TRACK_WIDTH // 2 if count else 0


class Tracks(dict):
    """{net: [(x_left, y_centre, x_right) of each track]}, with the x of each net's strap in straps and the number
    of track levels at each (row, side) in levels."""

    def __init__(self, straps, levels=None):
        super().__init__()
        self.straps = straps
        self.levels = levels or {}


def route(canvas, terminals, left, rows, level=2, right=None, first=(), local=(), merge=False, clearance=TRACK_CLEARANCE,
          pairs=(), mirror=False, width=TRACK_WIDTH, pitch=TRACK_PITCH, overhang=400, pack=False):
    """Stubs from each terminal to a track of its net above or below its row.

    rows holds (top, bottom) of each row's devices, nm. Level 2 runs Metal2 stubs to Metal3 tracks, level 1
    runs Metal1 stubs straight off the landings to Metal2 tracks. A net with more than one track is joined
    by a strap one layer up beyond the left end, or beyond right where it is given; the nets in first get the
    straps nearest the row. The nets in local get their strap among their own terminals instead. With merge,
    one net that a row's gates and the row above's sources and drains share runs on one track between them,
    the farthest of the upper row's (merged_net). clearance is from each row's edge to its first track.
    The two nets of each of pairs are drawn alike about x = 0: never merged, their straps at mirrored x, their
    tracks in a channel each the mirror image of the other's, and the one nearer the row taking turns from channel
    to channel. Nets whose terminals are each other's mirror image share a level, and a local net that is its
    own mirror image takes its strap on the axis. mirror draws a group that is the mirror image of another, so
    that its local straps are the mirror images of that group's.
    """
    stub_layer, track_layer, strap_layer, landing_cut, track_cut, strap_cut = LEVELS[level]
    order = {}
    for terminal in terminals:
        if terminal.side not in (ABOVE, BELOW) or not 0 <= terminal.row < len(rows):
            raise ValueError(f"terminal {terminal} lies on no side of a row")
        nets = order.setdefault((terminal.row, terminal.side), [])
        if terminal.net not in nets:
            nets.append(terminal.net)
    if local:
        # signal tracks nearest the row, so that their stubs are the short ones
        order = {place: sorted(nets, key=lambda net: net not in local) for place, nets in order.items()}
    for first_net, second_net in pairs:
        turn = 0
        for place in sorted(order, key=lambda place: (place[0], place[1] == BELOW)):
            nets = order[place]
            if first_net in nets and second_net in nets:
                one, other = sorted((nets.index(first_net), nets.index(second_net)))
                nets[one], nets[other] = (first_net, second_net) if turn % 2 == 0 else (second_net, first_net)
                turn += 1
    paired = {net for pair in pairs for net in pair}
    # Pairs whose tracks would meet nest about a net that is its own mirror image, one side's nets nearer the row
    # and the other side's beyond it in reverse, so that each net's neighbours are its partner's.
    nests = {}
    for place, nets in order.items():
        found = [terminal for terminal in terminals if (terminal.row, terminal.side) == place]
        reach = lambda net: (min(terminal.x for terminal in found if terminal.net == net),
                             max(terminal.x for terminal in found if terminal.net == net))
        nested = [pair for pair in pairs if pair[0] in nets and pair[1] in nets
                  and reach(pair[0])[0] <= reach(pair[1])[1] and reach(pair[1])[0] <= reach(pair[0])[1]]
        if not nested:
            continue
        side = 0 if nets.index(nested[0][0]) < nets.index(nested[0][1]) else 1
        middles = [net for net in nets if net not in paired and symmetric(net, found)][:1]
        group = [pair[side] for pair in nested] + middles + [pair[1 - side] for pair in nested][::-1]
        order[place] = group + [net for net in nets if net not in group]
        nests[place] = group
    alias = {}
    if merge:
        for row, side in list(order):
            if side != ABOVE or (row - 1, BELOW) not in order:
                continue
            net = merged_net(order[row - 1, BELOW], order[row, ABOVE], paired)
            shared = [net] if net else []
            below = order[row - 1, BELOW]
            order[row - 1, BELOW] = [net for net in below if net not in shared] + [net for net in below if net in shared]
            order[row, ABOVE] = [net for net in order[row, ABOVE] if net not in shared]
            alias.update({(row, ABOVE, net): (row - 1, BELOW, net) for net in shared})
            if not order[row, ABOVE]:
                del order[row, ABOVE]
    key = lambda terminal: alias.get((terminal.row, terminal.side, terminal.net), (terminal.row, terminal.side, terminal.net))
    centre, counts = {}, {}
    for (row, side), nets in order.items():
        top, bottom = rows[row]
        if pack:
            ends = {}
            for terminal in terminals:
                if key(terminal)[:2] == (row, side):
                    low, high = ends.get(key(terminal)[2], (terminal.x, terminal.x))
                    ends[key(terminal)[2]] = (min(low, terminal.x), max(high, terminal.x))
            ends = alike(ends, pairs)
            # A merged net stays the farthest, where the next row's gate stubs reach it without crossing others.
            merged = [net for net in nets if (row, side, net) in alias.values()]
            packed = [net for net in nets if net not in merged]
            xs = {net: sorted(terminal.x for terminal in terminals if key(terminal) == (row, side, net)) for net in packed}
            images = [(one, other) for index, one in enumerate(packed) for other in packed[index + 1:]
                      if xs[one] == sorted(-x for x in xs[other])]
            indices = levels(packed, {net: track_reach(*ends[net]) for net in packed}, pairs, images,
                             [net for net in nests.get((row, side), []) if net in packed])
            indices |= {net: max(indices.values(), default=-1) + 1 + index for index, net in enumerate(merged)}
        else:
            indices = {net: index for index, net in enumerate(nets)}
        counts[row, side] = max(indices.values(), default=-1) + 1
        for net in nets:
            offset = clearance + indices[net] * pitch
            centre[row, side, net] = top + offset if side == ABOVE else bottom - offset

    joined = []
    for row, side, net in centre:
        if net not in joined and sum(key[2] == net for key in centre) > 1:
            joined.append(net)
    joined.sort(key=lambda net: first.index(net) if net in first else len(first))
    ends = [net for net in joined if net not in local]
    if right is None:
        strap = {net: left - STRAP_CLEARANCE - index * STRAP_PITCH for index, net in enumerate(ends)}
    else:
        strap = {net: right + STRAP_CLEARANCE + index * STRAP_PITCH for index, net in enumerate(ends)}
    spans = lambda net: [y for (_, _, name), y in centre.items() if name == net]
    placed = [(x, min(spans(net)) - width, max(spans(net)) + width) for net, x in strap.items()]
    # A local net whose terminals are their own mirror image takes its strap on the axis, ahead of the pairs.
    for net in joined:
        ys = spans(net)
        if net in local and net not in paired and net not in strap and symmetric(net, terminals) \
                and free(0, min(ys) - TRACK_WIDTH, max(ys) + TRACK_WIDTH, placed):
            strap[net] = 0
            placed.append((0, min(ys) - TRACK_WIDTH, max(ys) + TRACK_WIDTH))
    for first_net, second_net in pairs:
        if first_net in joined and second_net in joined:
            strap.update(paired_straps(first_net, second_net, terminals, spans, placed))
    for net in joined:
        if net in local and net not in strap:
            strap[net] = local_strap(net, terminals, spans(net), placed, -1 if mirror else 1)

    # Each track reaches over its stubs and its strap, and a pair's two tracks in one channel over each other's
    # mirror image.
    extents = {}
    for place in centre:
        edges = [(terminal.x - terminal.width // 2, terminal.x + terminal.width // 2) for terminal in terminals
                 if key(terminal) == place]
        start, end = min(low for low, _ in edges) - overhang, max(high for _, high in edges) + overhang
        if place[2] in strap:
            start = min(start, strap[place[2]] - STRAP_WIDTH // 2)
            end = max(end, strap[place[2]] + STRAP_WIDTH // 2)
        extents[place] = (start, end)
    extents = {(row, side, net): reach for (row, side), reaches in
               ((place, alike({net: extents[row, side, net] for row, side, net in extents if (row, side) == place}, pairs))
                for place in {(row, side) for row, side, _ in extents})
               for net, reach in reaches.items()}

    # A strap that had to stand beyond its net's span may meet a track packed beside it; such a row is routed
    # again with a level a net.
    if pack:
        drawn = {}
        for place, y in centre.items():
            # room for a short track's growth to the least area
            grow = -(-STUB_AREA // width) // 2
            drawn.setdefault(y, []).append((extents[place][0] - grow, extents[place][1] + grow))
        if any(one[0] < other[1] + STUB_SPACE and other[0] < one[1] + STUB_SPACE for spans in drawn.values()
               for index, one in enumerate(spans) for other in spans[index + 1:]):
            return route(canvas, terminals, left, rows, level, right, first, local, merge, clearance, pairs, mirror,
                         width, pitch, overhang, pack=False)

    # STUBS
    stubs, cuts = [], {}
    for terminal in terminals:
        track = centre[key(terminal)]
        reach = tech.VIA1_SIZE // 2 + 60
        low, high = sorted((terminal.y, track))
        half = terminal.width // 2
        stub = (terminal.x - half, low - reach, terminal.x + half, high + reach)
        # A short stub grows away from its row, where no stub of the row's other side runs.
        short = -(-STUB_AREA // terminal.width) - (stub[3] - stub[1])
        if short > 0:
            grow = -(-short // GRID_NM) * GRID_NM
            stub = (stub[0], stub[1] - grow, stub[2], stub[3]) if terminal.side == BELOW else \
                (stub[0], stub[1], stub[2], stub[3] + grow)
        for net, (left_x, bottom, right_x, top) in stubs:
            near = stub[0] < right_x + STUB_SPACE and left_x < stub[2] + STUB_SPACE \
                and stub[1] < top + STUB_SPACE and bottom < stub[3] + STUB_SPACE
            if near and net != terminal.net:
                raise RuntimeError(f"{canvas.cell.name}: the stubs of {net} and {terminal.net} meet near "
                                   f"({terminal.x}, {terminal.y}) nm")
            # Stubs of one net closer than the space are filled between, so that no notch is left.
            if near and max(stub[1], bottom) < min(stub[3], top):
                canvas.box(stub_layer, min(stub[0], left_x), max(stub[1], bottom), max(stub[2], right_x), min(stub[3], top))
        stubs.append((terminal.net, stub))
        canvas.box(stub_layer, *stub)
        if landing_cut and terminal.landing:
            canvas.via(landing_cut, tech.VIA1_SIZE, terminal.x, terminal.y)
        # A via row too close to one already on the track is left out: its stub is filled to that one's.
        count = cut_count(terminal.width)
        spread = (count - 1) * VIA_PITCH // 2 + tech.VIA1_SIZE // 2
        row = (terminal.x - spread, terminal.x + spread)
        drawn = cuts.setdefault(key(terminal), [])
        if all(row[0] >= right_x + VIA_PITCH - tech.VIA1_SIZE or left_x >= row[1] + VIA_PITCH - tech.VIA1_SIZE
               for left_x, right_x in drawn):
            via_row(canvas, track_cut, count, terminal.x, track)
            drawn.append(row)

    # TRACKS
    tracks = Tracks(strap, counts)
    half = width // 2
    for (row, side, net), y in centre.items():
        start, end = extents[row, side, net]
        short = -(-STUB_AREA // width) - (end - start)
        if short > 0:
            grow = -(-short // (2 * GRID_NM)) * GRID_NM
            start, end = start - grow, end + grow
        canvas.box(track_layer, start, y - half, end, y + half)
        tracks.setdefault(net, []).append((start, y, end))

    # STRAPS
    for net, x in strap.items():
        ys = [y for _, y, _ in tracks[net]]
        canvas.box(strap_layer, x - STRAP_WIDTH // 2, min(ys) - half, x + STRAP_WIDTH // 2, max(ys) + half)
        for y in ys:
            canvas.via(strap_cut, tech.VIA1_SIZE, x, y)
    return tracks


PACK_SPACE = 400          # between two tracks' ends on one level


def track_reach(low, high):
    """The x span a net's track may take on a level it shares: its stubs' and a margin for a local strap."""
    margin = STUB_WIDTH + 2 * STRAP_PITCH
    return low - margin, high + margin


def levels(nets, spans, apart=(), images=(), stacked=()):
    """Level of each net's track, in the nets' order, each on the first level where it meets no track already
    placed: the left-edge packing of a channel. The two nets of each pair in apart never run side by side on
    neighbouring levels, which would couple them. The two nets of each of images, whose terminals are each
    other's mirror image, share the first level where both fit, unless their tracks meet. The nets of stacked
    take levels in their order, each beyond the one before it."""
    placed, indices = {}, {}
    partner = {one: other for pair in apart for one, other in (pair, pair[::-1])}
    image = {one: other for pair in images for one, other in (pair, pair[::-1])}
    overlap = lambda one, other: one[0] < other[1] + PACK_SPACE and other[0] < one[1] + PACK_SPACE
    fits = lambda net, level: not any(overlap(spans[net], other) for other in placed.get(level, [])) and not (
        partner.get(net) in indices and abs(indices[partner[net]] - level) <= 1
        and overlap(spans[net], spans[partner[net]]))
    for net in nets:
        if net in indices:
            continue
        mate = image.get(net)
        together = mate in spans and mate not in indices and not overlap(spans[net], spans[mate])
        level = indices[stacked[stacked.index(net) - 1]] + 1 if net in stacked[1:] else 0
        while not fits(net, level) or (together and not fits(mate, level)):
            level += 1
        for member in (net, mate) if together else (net,):
            placed.setdefault(level, []).append(spans[member])
            indices[member] = level
    return indices


def alike(reaches, pairs):
    """Each net's (low, high) x, those of a pair both present widened over their partner's mirror image."""
    found = dict(reaches)
    for one, other in pairs:
        if one in reaches and other in reaches:
            (one_low, one_high), (other_low, other_high) = reaches[one], reaches[other]
            low, high = min(one_low, -other_high), max(one_high, -other_low)
            found[one], found[other] = (low, high), (-high, -low)
    return found


def symmetric(net, terminals):
    """Whether a net's terminals are the mirror image of themselves about x = 0."""
    xs = sorted(terminal.x for terminal in terminals if terminal.net == net)
    return xs == sorted(-x for x in xs)


def merged_net(below, above, keep=()):
    """The one net that the tracks below a row and above the next row share, or None. Only one: the gate stubs
    of a second shared net would cross the source and drain stubs of the first. The nets in keep are never merged."""
    return min(set(below) & set(above) - set(keep), default=None)


def middle(net, terminals):
    """Median x of a net's terminals, the mean of the middle two for an even count, on the grid."""
    xs = sorted(terminal.x for terminal in terminals if terminal.net == net)
    centre = xs[len(xs) // 2] if len(xs) % 2 else (xs[len(xs) // 2 - 1] + xs[len(xs) // 2]) / 2
    return round(centre / GRID_NM) * GRID_NM


def free(x, low, high, placed):
    return all(abs(x - other) >= STRAP_PITCH or high < other_low or low > other_high
               for other, other_low, other_high in placed)


def paired_straps(first, second, terminals, spans, placed):
    """Straps of two nets at mirrored x about x = 0, as near their terminals as the straps placed before allow."""
    side = -1 if middle(first, terminals) <= middle(second, terminals) else 1
    reach = max(abs(middle(first, terminals)), abs(middle(second, terminals)), STRAP_PITCH // 2)
    ranges = {net: (min(spans(net)) - TRACK_WIDTH, max(spans(net)) + TRACK_WIDTH) for net in (first, second)}
    for step in range(200):
        x = reach + step * STRAP_PITCH // 2
        if free(side * x, *ranges[first], placed) and free(-side * x, *ranges[second], placed):
            placed += [(side * x, *ranges[first]), (-side * x, *ranges[second])]
            return {first: side * x, second: -side * x}
    raise RuntimeError(f"no room for the straps of {first} and {second}")


def local_strap(net, terminals, ys, placed, sense=1):
    """x of a strap among the net's terminals, nearest their median that keeps a strap pitch from the straps
    placed before it where their spans overlap, trying the side of sense first; the new strap joins placed."""
    centre = middle(net, terminals)
    low, high = min(ys) - TRACK_WIDTH, max(ys) + TRACK_WIDTH
    for step in range(200):
        x = centre + sense * ((step + 1) // 2) * (STRAP_PITCH // 2) * (1 if step % 2 else -1)
        if free(x, low, high, placed):
            placed.append((x, low, high))
            return x
    raise RuntimeError(f"no room for the strap of {net}")


def tie_strip(canvas, left, right, top, height, net="VSS", pcell="ptap1", row=0):
    """A ptap1 (or ntap1) strip from left to right whose Activ ends at top; returns the terminal on its Metal1."""
    tie = Device(name="tie", subcircuit=pcell, nets=(net,), sizes=(), pcell=pcell,
                 pcell_params=(("w", f"{(right - left) / 1000:g}u"), ("l", f"{height / 1000:g}u")), x=left, y=top - height)
    metal = canvas.place(tie).bbox_per_layer(canvas.layer(tech.METAL1))
    return Terminal(net, tie.x + metal.center().x, tie.y + metal.center().y, BELOW, row=row)
