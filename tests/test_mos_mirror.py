import pytest

from gilvar.primitives.mos_mirror import MosMirror

TAIL = dict(w=2.0, l=1.0, ng=2, reference_units=2, output_units=8, dummies=1, pattern="DOOROOOOROOD")


def mirror(**change):
    return MosMirror("mirror", **(TAIL | change))


def test_tail_accepted():
    assert mirror().ratio == 4
    assert len(mirror().devices()) == 12


def test_reference_off_the_output_centroid_refused():
    with pytest.raises(ValueError, match=r"pattern = 'DRROOOOOOOOD' is refused: .* do not share a centroid"):
        mirror(pattern="DRROOOOOOOOD")


@pytest.mark.parametrize("pattern, reason", [
    ("OOROOOOROOD", "exactly 1 dummies"),
    ("DOOROOOROOD", "has 7 units of O"),
    ("DOORO/OOOROOD", "rows differ in length"),
    ("DOOROOOOROO", "exactly 1 dummies"),
])
def test_wrong_counts_refused(pattern, reason):
    with pytest.raises(ValueError, match=reason):
        mirror(pattern=pattern)


@pytest.mark.parametrize("change, parameter", [
    (dict(w=0.28, ng=2), "w, l, ng"),       # 0.14 um fingers, under the kit's 0.15 um
    (dict(w=0.305, ng=1), "w, l, ng"),      # a finger off the 10 nm step
    (dict(l=0.125), "w, l, ng"),
    (dict(reference_units=0, pattern="DOOOOOOOOD"), "reference_units"),
    (dict(dummies=-1), "dummies"),
])
def test_sizes_just_past_the_limits_refused(change, parameter):
    with pytest.raises(ValueError, match=rf"{parameter} = .* is refused"):
        mirror(**change)


@pytest.mark.parametrize("change", [dict(w=0.3, ng=2, l=0.13), dict(w=0.31, ng=1)])
def test_sizes_at_the_limits_accepted(change):
    assert mirror(**change).devices()


def test_spice_nets():
    lines = [line.split() for line in mirror().spice().splitlines() if line.startswith("X")]
    assert sum(line[1:5] == ["IREF", "GATE", "VSS", "VSS"] for line in lines) == 2
    assert sum(line[1:5] == ["IOUT", "GATE", "VSS", "VSS"] for line in lines) == 8
    assert sum(line[1:5] == ["VSS"] * 4 for line in lines) == 2
    assert all(line[5] == "sg13_lv_nmos" and "w=2u" in line and "ng=2" in line for line in lines)


def test_two_rows_accepted():
    two = mirror(pattern="DOOROOD/DOOROOD")
    rows = sorted({device.y for device in two.devices()}, reverse=True)
    assert len(rows) == 2 and rows[1] < rows[0]


def test_pmos_mirror_ties_to_vdd():
    pmos = mirror(model="sg13_lv_pmos", output_units=2, pattern="DROD/DORD")
    assert pmos.ports == ("IREF", "GATE", "IOUT", "VDD")
    assert {device.nets[3] for device in pmos.devices()} == {"VDD"}


def test_unknown_model_refused():
    with pytest.raises(ValueError, match=r"model = 'nokit_nmos' is refused"):
        mirror(model="nokit_nmos")
