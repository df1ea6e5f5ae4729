import pytest

from gilvar.primitives.ringed import RingedHbtPair
from gilvar.primitives.rings import IsolationRing, TieRing, contact_centres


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
    assert TieRing("ring", width=0.6, pitch=0.34).ports == ("VSS",)
    assert IsolationRing("ring", width=0.6, pitch=0.34).ports == ("VDD",)


def test_contacts_never_further_apart_than_the_pitch():
    centres = contact_centres((0, 0, 10000, 4000), 600, 500)
    for fixed, other in ((1, 0), (0, 1)):
        for line in {centre[fixed] for centre in centres}:
            along = sorted(centre[other] for centre in centres if centre[fixed] == line)
            if len(along) > 2:
                assert max(b - a for a, b in zip(along, along[1:])) <= 500
    assert (-300, -300) in centres and (10300, 4300) in centres


def test_ringed_pair_refuses_a_tight_gap():
    with pytest.raises(ValueError, match=r"gap = 0.4 is refused"):
        RingedHbtPair("ringed", gap=0.4)
    assert RingedHbtPair("ringed").devices()


def test_ring_around_a_cell():
    ring = TieRing.around("ring", (0.0, 0.0, 28.8, 13.32), gap=1.0, width=0.6)
    assert ring.inner == (-1.0, -1.0, 29.8, 14.32)
    with pytest.raises(ValueError, match=r"inner = .* is refused"):
        IsolationRing.around("ring", (0.0, 0.0, 28.8, 13.32), gap=1.002)
