import pytest

from gilvar.primitives.resistor_pair import ResistorPair

LOAD = dict(w=0.5, l=8.1, segments=2, dummies=1, pattern="ABBA")


def pair(**change):
    return ResistorPair("pair", **(LOAD | change))


def test_load_chains():
    lines = {line.split()[0]: line.split()[1:4] for line in pair().spice().splitlines() if line.startswith("X")}
    assert lines["XA1"] == ["TA", "A1", "VSS"] and lines["XA2"] == ["BA", "A1", "VSS"]
    assert lines["XB1"] == ["TB", "B1", "VSS"] and lines["XB2"] == ["BB", "B1", "VSS"]
    assert lines["XD1"] == lines["XD2"] == ["VSS", "VSS", "VSS"]


def test_four_segment_chain_ends_on_top():
    devices = {device.name: device.nets[:2] for device in pair(segments=4, pattern="ABBAABBA").devices()}
    assert [devices[f"A{k}"] for k in range(1, 5)] == [("TA", "A1"), ("A2", "A1"), ("A2", "A3"), ("BA", "A3")]


def test_dummy_net_is_a_port():
    assert pair(dummy_net="VDD").ports == ("TA", "TB", "BA", "BB", "VSS", "VDD")
    assert pair().ports == ("TA", "TB", "BA", "BB", "VSS")


@pytest.mark.parametrize("segments", [1, 3, 10])
def test_segments_outside_the_range_refused(segments):
    with pytest.raises(ValueError, match=rf"segments = {segments} is refused"):
        pair(segments=segments, pattern="AB" * segments)


def test_two_segments_accepted():
    assert len(pair().devices()) == 6


@pytest.mark.parametrize("change, parameter", [(dict(w=0.495), "w"), (dict(l=0.495), "l"), (dict(dummy_net="TA"), "dummy_net")])
def test_sizes_just_past_the_limits_refused(change, parameter):
    with pytest.raises(ValueError, match=rf"{parameter} = .* is refused"):
        pair(**change)


def test_pattern_without_shared_centroid_refused():
    with pytest.raises(ValueError, match=r"pattern = 'AABB' is refused: .* do not share a centroid"):
        pair(pattern="AABB")
