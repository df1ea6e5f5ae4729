import pytest

from gilvar.primitives.hbt_pair import HbtPair


@pytest.mark.parametrize("units", [1, 3, 10])
def test_units_outside_the_range_refused(units):
    with pytest.raises(ValueError, match=rf"units = {units} is refused: legal 2, 4, 6 or 8"):
        HbtPair("pair", units=units, pattern="AB" * units)


@pytest.mark.parametrize("units, pattern", [(2, "ABBA"), (8, "ABBAABBAABBAABBA"), (8, "ABBAABBA/BAABBAAB")])
def test_units_at_the_ends_accepted(units, pattern):
    pair = HbtPair("pair", units=units, pattern=pattern)
    assert len(pair.devices()) == 2 * units


def test_emitter_length_refused():
    with pytest.raises(ValueError, match=r"le = 0.45 um is refused: the kit's npn13G2 model ignores le"):
        HbtPair("pair", units=2, pattern="ABBA", le=0.45)


@pytest.mark.parametrize("pattern", ["AABB", "ABAB", "ABBA/ABBA/AABB"])
def test_pattern_without_shared_centroid_refused(pattern):
    units = pattern.count("A")
    with pytest.raises(ValueError, match=r"pattern = .* do not share a centroid"):
        HbtPair("pair", units=units, pattern=pattern)


@pytest.mark.parametrize("pattern, reason", [
    ("ABBAAB", "3 units of A"),
    ("ABBA/BAA", "rows differ in length"),
    ("ABCA", "only AB are units"),
    ("", "not a non-empty string"),
])
def test_pattern_with_wrong_counts_refused(pattern, reason):
    with pytest.raises(ValueError, match=reason):
        HbtPair("pair", units=2, pattern=pattern)


def test_name_refused():
    with pytest.raises(ValueError, match=r"name = 'Pair 1' is refused"):
        HbtPair("Pair 1", units=2, pattern="ABBA")


def test_spice_repeats_instances():
    text = HbtPair("pair", units=4, pattern="ABBA/BAAB").spice()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 8
    assert sum(line.split()[1:5] == ["CA", "BA", "E", "VSS"] for line in lines) == 4
    assert sum(line.split()[1:5] == ["CB", "BB", "E", "VSS"] for line in lines) == 4
    assert " m=" not in text.lower()
    assert text.splitlines()[1] == ".subckt pair CA CB BA BB E VSS"


def test_devices_follow_the_stated_rows():
    pair = HbtPair("pair", units=4, pattern="ABBA/BAAB")
    rows = {}
    for device in pair.devices():
        rows.setdefault(-device.y, []).append((device.x, device.name[0]))
    spelled = ["".join(side for _, side in sorted(row)) for _, row in sorted(rows.items())]
    assert spelled == ["ABBA", "BAAB"]


def test_pair_without_a_tie_refused():
    with pytest.raises(ValueError, match=r"tie = False is refused: legal True: a pair without its own tie is drawn only inside RingedHbtPair"):
        HbtPair("pair", units=6, pattern="ABABAB/BABABA", tie=False)
    with pytest.raises(ValueError, match=r"tie = 0 is refused"):
        HbtPair("pair", tie=0)


def test_inner_pair_states_no_vss_and_draws_without_a_tie():
    import klayout.db as db

    from gilvar.primitives.ringed import InnerPair
    layout = db.Layout()
    cell, _ = InnerPair("inner", units=2, pattern="ABBA").drawn(layout)
    texts = {shape.text.string for shape in cell.each_shape(layout.layer(8, 25)) if shape.is_text()}
    assert InnerPair("inner").ports == ("CA", "CB", "BA", "BB", "E")
    assert "VSS" not in texts
