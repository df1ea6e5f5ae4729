import pytest

from gilvar.primitives.ringed import RingedHbtPair
from gilvar.primitives.rings import IsolationRing, TieRing, contact_centres, least_pitch, side_stops


@pytest.mark.parametrize("change, parameter", [
    (dict(width=0.595), "width"),
    (dict(pitch=0.335), "pitch"),
    (dict(inner=(0.0, 0.0, 0.0, 10.0)), "inner"),
    (dict(inner=(0.0, 0.0, 10.002, 10.0)), "inner"),
    (dict(net="V SS"), "net"),
])
def test_ring_parameters_just_past_the_limits_refused(change, parameter):
    for kind in (TieRing, IsolationRing):
        with pytest.raises(ValueError, match=rf"{parameter} = .* is refused"):
            kind("ring", **change)


def test_ring_parameters_at_the_limits_accepted():
    assert TieRing("ring", width=0.6, pitch=0.345).ports == ("VSS",)
    assert IsolationRing("ring", width=0.6, pitch=0.345).ports == ("VDD",)
    assert TieRing("ring", inner=(0.0, 0.0, 0.7, 5.0)).ports == ("VSS",)
    assert IsolationRing("ring", inner=(0.0, 0.0, 5.0, 2.9)).ports == ("VDD",)


@pytest.mark.parametrize("kind, inner", [
    (TieRing, (0.0, 0.0, 0.695, 5.0)),
    (TieRing, (0.0, 0.0, 5.0, 0.695)),
    (IsolationRing, (0.0, 0.0, 2.895, 5.0)),
    (IsolationRing, (0.0, 0.0, 5.0, 2.895)),
    (IsolationRing, (0.0, 0.0, 1.3, 30.0)),      # closed by its own wells
])
def test_hole_just_under_the_least_refused(kind, inner):
    with pytest.raises(ValueError, match=r"inner = .* is refused: legal a hole at least"):
        kind("ring", inner=inner)


def test_pitch_just_under_the_least_for_the_sides_refused():
    with pytest.raises(ValueError, match=r"pitch = 0.34 is refused: legal at least 0.345 um for centre-line sides of 10.6 and 10.6 um"):
        TieRing("ring", pitch=0.34)
    assert least_pitch((0, 0, 700, 700), 600) == 435     # sides of 1.3 um split in three
    with pytest.raises(ValueError, match="at least 0.435 um"):
        TieRing("ring", inner=(0.0, 0.0, 0.7, 0.7), pitch=0.43)


@pytest.mark.parametrize("length, pitch", [(1300, 435), (1300, 680), (20600, 345), (10605, 345), (680, 340), (4000, 500)])
def test_side_stops_keep_pitch_and_contact_space(length, pitch):
    stops = side_stops(length, pitch)
    gaps = [after - before for before, after in zip(stops, stops[1:])]
    assert stops[0] == 0 and stops[-1] == length
    assert max(gaps) <= pitch and min(gaps) >= 340
    assert all(stop % 5 == 0 for stop in stops)


@pytest.mark.parametrize("length, pitch", [(1300, 430), (500, 340), (339, 340), (681, 340)])
def test_side_stops_none_where_no_row_fits(length, pitch):
    assert side_stops(length, pitch) is None


def test_contacts_never_further_apart_than_the_pitch():
    centres = contact_centres((0, 0, 10000, 4000), 600, 500)
    for fixed, other in ((1, 0), (0, 1)):
        for line in {centre[fixed] for centre in centres}:
            along = sorted(centre[other] for centre in centres if centre[fixed] == line)
            if len(along) > 2:
                assert max(b - a for a, b in zip(along, along[1:])) <= 500
    assert (-300, -300) in centres and (10300, 4300) in centres


def test_ringed_pair_refuses_a_pitch_its_rings_cannot_keep():
    with pytest.raises(ValueError, match=r"pitch = 0.34 is refused: legal at least"):
        RingedHbtPair("ringed", pitch=0.34)


def test_ringed_pair_refuses_a_tight_gap():
    with pytest.raises(ValueError, match=r"gap = 0.4 is refused"):
        RingedHbtPair("ringed", gap=0.4)
    assert RingedHbtPair("ringed").devices()


def test_ring_around_a_cell():
    ring = TieRing.around("ring", (0.0, 0.0, 28.8, 13.32), gap=1.0, width=0.6)
    assert ring.inner == (-1.0, -1.0, 29.8, 14.32)
    with pytest.raises(ValueError, match=r"inner = .* is refused"):
        IsolationRing.around("ring", (0.0, 0.0, 28.8, 13.32), gap=1.002)
