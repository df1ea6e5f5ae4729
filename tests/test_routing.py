import klayout.db as db
import pytest

from gilvar import routing, tech
from gilvar.engine import Canvas
from gilvar.routing import ABOVE, BELOW, STRAP_PITCH, Terminal

ROWS = [(1000, -1000), (-4000, -6000)]    # (top, bottom) of two rows, nm


def canvas():
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, "routed")


def shapes(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(layer)))


def test_merged_net_is_one_shared_net_or_none():
    assert routing.merged_net(["X", "SB", "SA"], ["SA", "SB", "Y"]) == "SA"
    assert routing.merged_net(["SA", "SB"], ["SB", "SA"]) == "SA"
    assert routing.merged_net(["X"], ["Y"]) is None
    assert routing.merged_net([], []) is None


def test_merge_puts_a_shared_net_on_one_track():
    terminals = [Terminal("A", 0, -500, BELOW, row=0), Terminal("B", 2000, -500, BELOW, row=0),
                 Terminal("A", 1000, 1500 - 5000, ABOVE, row=1), Terminal("B", 3000, 1500 - 5000, ABOVE, row=1)]
    merged = routing.route(canvas(), terminals, -1000, ROWS, merge=True)
    apart = routing.route(canvas(), terminals, -1000, ROWS)
    assert len(merged["A"]) == 1 and len(merged["B"]) == 2
    assert len(apart["A"]) == 2 and len(apart["B"]) == 2
    # the shared track is the upper row's farthest, above the lower row's own
    below, above = sorted(y for _, y, _ in merged["B"])[::-1]
    assert above < merged["A"][0][1] < below


def test_local_straps_sit_among_their_terminals_and_keep_a_pitch():
    def straps(first, second):
        terminals = [Terminal(first, 5000, -500, BELOW, row=0), Terminal(first, 5000, 1500 - 5000, ABOVE, row=1),
                     Terminal(second, 5600, -500, BELOW, row=0), Terminal(second, 5600, 1500 - 5000, ABOVE, row=1)]
        return routing.route(canvas(), terminals, 0, ROWS, local=(first, second)).straps
    for first, second in (("A", "B"), ("B", "A")):
        found = straps(first, second)
        assert abs(found["A"] - found["B"]) >= STRAP_PITCH
        assert all(3000 < x < 7000 for x in found.values())


def test_end_straps_stay_beyond_the_row():
    terminals = [Terminal("A", 5000, -500, BELOW, row=0), Terminal("A", 5000, 1500 - 5000, ABOVE, row=1)]
    found = routing.route(canvas(), terminals, 1000, ROWS).straps
    assert found["A"] == 1000 - routing.STRAP_CLEARANCE


def test_stubs_of_two_nets_that_meet_are_refused():
    terminals = [Terminal("A", 0, -500, BELOW, row=0), Terminal("B", 500, -500, BELOW, row=0)]
    with pytest.raises(RuntimeError, match="stubs of A and B meet"):
        routing.route(canvas(), terminals, -1000, ROWS)
    terminals[1] = Terminal("B", 510, -500, BELOW, row=0)
    routing.route(canvas(), terminals, -1000, ROWS)


def test_close_stubs_of_one_net_share_their_vias_and_leave_no_notch():
    drawn = canvas()
    terminals = [Terminal("A", 0, -500, BELOW, row=0), Terminal("A", 350, -500, BELOW, row=0),
                 Terminal("A", 2000, -500, BELOW, row=0)]
    routing.route(drawn, terminals, -1000, ROWS)
    assert shapes(drawn, tech.VIA2).count() == 2
    stubs = shapes(drawn, tech.METAL2).merged()
    assert stubs.count() == 2 and stubs.holes().is_empty()
    assert stubs.space_check(210).is_empty()


def test_merged_net_leaves_the_kept_nets_apart():
    assert routing.merged_net(["SA", "SB", "VDD"], ["SA", "SB", "VDD"], keep={"SA", "SB"}) == "VDD"
    assert routing.merged_net(["SA", "SB"], ["SB", "SA"], keep={"SA", "SB"}) is None


def test_middle_of_an_even_count_is_the_mean_of_the_middle_two():
    terminals = [Terminal("A", x, 0, BELOW) for x in (-3000, -1000, 1000, 3000)]
    assert routing.middle("A", terminals) == 0
    assert routing.middle("A", terminals[:3]) == -1000


def paired(first, second, xs_first, xs_second):
    terminals = [Terminal(first, x, -500, BELOW, row=0) for x in xs_first] + \
                [Terminal(first, x, 1500 - 5000, ABOVE, row=1) for x in xs_first] + \
                [Terminal(second, x, -500, BELOW, row=0) for x in xs_second] + \
                [Terminal(second, x, 1500 - 5000, ABOVE, row=1) for x in xs_second]
    return routing.route(canvas(), terminals, -8000, ROWS, local=(first, second), pairs=((first, second),))


def test_paired_straps_sit_at_mirrored_x():
    for first, second in (("A", "B"), ("B", "A")):
        tracks = paired(first, second, (-2000, -600), (600, 2000))
        assert tracks.straps[first] == -tracks.straps[second] < 0
        assert abs(tracks.straps[first] - tracks.straps[second]) >= STRAP_PITCH


def test_paired_tracks_take_turns_nearest_the_row():
    tracks = paired("A", "B", (-2000, -600), (600, 2000))
    (_, a_below, _), (_, a_above, _) = sorted(tracks["A"], key=lambda track: -track[1])
    (_, b_below, _), (_, b_above, _) = sorted(tracks["B"], key=lambda track: -track[1])
    assert a_below > b_below          # below row 0, A first
    assert b_above < a_above          # above row 1, B first: B's track is the nearer to row 1


def test_mirrored_group_tries_the_other_side_first():
    terminals = [Terminal("B", 0, -500, BELOW)]
    plain = routing.local_strap("B", terminals, [-2000, -4000], [(0, -10000, 10000)])
    mirrored = routing.local_strap("B", terminals, [-2000, -4000], [(0, -10000, 10000)], sense=-1)
    assert plain == -mirrored == STRAP_PITCH
