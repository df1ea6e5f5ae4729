import pytest
import klayout.db as db

from gilvar import library, tech
from gilvar.checks import centroid
from gilvar.mos import UnitNets
from gilvar.primitives.mos_pair import LatchPair, MosPair
from gilvar.primitives.mos_row import MosRow, RowDevice

PAIR = dict(w=2.0, l=0.13, ng=2, units=2, dummies=1, pattern="DABBAD")


def write(primitive, path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = tech.TECHNOLOGY
    primitive.draw(layout)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


# PARAMETERS

@pytest.mark.parametrize("kind", [MosPair, LatchPair])
@pytest.mark.parametrize("change, parameter", [
    (dict(units=3, pattern="DABABAD"), "units"),
    (dict(units=18, pattern="D" + "AB" * 18 + "D"), "units"),
    (dict(units=0, pattern="DD"), "units"),
    (dict(dummies=5), "dummies"),
    (dict(w=0.28, ng=2), "w, l, ng"),
    (dict(l=0.125), "w, l, ng"),
    (dict(pattern="DAABBD"), "pattern"),
    (dict(pattern="ABBA"), "pattern"),
    (dict(model="nokit_nmos"), "model"),
])
def test_pair_parameters_just_past_the_limits_refused(kind, change, parameter):
    with pytest.raises(ValueError, match=rf"{parameter} = .* is refused"):
        kind("pair", **(PAIR | change))


def test_pair_at_the_limits_accepted():
    assert MosPair("pair", **(PAIR | dict(units=16, dummies=4, pattern="DDDD" + "ABBA" * 8 + "DDDD"))).devices()
    assert LatchPair("pair", **(PAIR | dict(w=0.15, ng=1, dummies=0, pattern="ABBA"))).devices()


def test_pair_nets():
    lines = {line.split()[0]: line.split()[1:5] for line in MosPair("pair", **PAIR).spice().splitlines()
             if line.startswith("X")}
    assert lines["XA1"] == ["DA", "GA", "S", "VSS"] and lines["XB2"] == ["DB", "GB", "S", "VSS"]
    assert lines["XD1"] == ["VSS"] * 4
    assert MosPair("pair", **PAIR).ports == ("DA", "DB", "GA", "GB", "S", "VSS")


def test_latch_pair_crosses_its_gates_and_keeps_separate_sources():
    lines = {line.split()[0]: line.split()[1:5] for line in LatchPair("pair", **PAIR).spice().splitlines()
             if line.startswith("X")}
    assert lines["XA1"] == ["A", "B", "SA", "VSS"] and lines["XB1"] == ["B", "A", "SB", "VSS"]
    tied = LatchPair("pair", **(PAIR | dict(model="sg13_lv_pmos", sources="bulk")))
    assert tied.ports == ("A", "B", "VDD")
    assert {device.nets[2] for device in tied.devices()} == {"VDD"}


def test_latch_pair_refuses_unknown_sources():
    with pytest.raises(ValueError, match=r"sources = 'shared' is refused"):
        LatchPair("pair", **(PAIR | dict(sources="shared")))


ROW = (RowDevice("tail", 4.0, 0.13, 2, "TAIL", "CLK", "VSS"), RowDevice("hold", 0.3, 0.13, 1, "TN", "SA", "VSS"))


def test_row_places_each_device_at_its_own_size_with_dummies_of_its_neighbours():
    row = MosRow("row", row=ROW)
    assert [device.name for device in row.devices()] == ["dummy_left1", "tail", "hold", "dummy_right1"]
    assert [device.sizes[0][1] for device in row.devices()] == ["4u", "4u", "0.3u", "0.3u"]
    assert row.ports == ("TAIL", "CLK", "TN", "SA", "VSS")
    xs = [device.x for device in row.devices()]
    assert xs == sorted(xs) and len(set(xs)) == 4


@pytest.mark.parametrize("change, parameter", [
    (dict(row=()), "row"),
    (dict(row=(ROW[0], ROW[0])), "row"),
    (dict(row=(RowDevice("tail", 0.28, 0.13, 2, "A", "B", "C"),)), "row tail w, l, ng"),
    (dict(row=(RowDevice("tail", 1.0, 0.13, 1, "A", "B C", "C"),)), "row tail nets"),
    (dict(dummies=5), "dummies"),
])
def test_row_parameters_just_past_the_limits_refused(change, parameter):
    with pytest.raises(ValueError, match=rf"{parameter} = .* is refused"):
        MosRow("row", **change)


# CENTROID CHECK ON DRAWN PAIRS

class Unchecked(MosPair):
    """A MosPair drawn as given, so that a test can draw what the constructor refuses."""

    def validate(self):
        pass


class SwappedGate(LatchPair):
    """A LatchPair whose unit A2 has its gate on its own drain."""

    def devices(self):
        devices = super().devices()
        return [device if device.name != "A2" else
                type(device)(**{**device.__dict__, "nets": ("A", "A", device.nets[2], device.nets[3])})
                for device in devices]


def statement(primitive, **change):
    return [library.centroid_statements(primitive)[0] | change]


def test_drawn_pair_reads_abba(tmp_path):
    pair = MosPair("pair", **PAIR)
    report = centroid.check(write(pair, tmp_path / "pair.gds"), statement(pair))
    assert report.ok and report.statements[0].rows == ["DABBAD"]


def test_aabb_drawn_where_abba_is_stated_fails(tmp_path):
    drawn = Unchecked("pair", **(PAIR | dict(pattern="DAABBD")))
    report = centroid.check(write(drawn, tmp_path / "pair.gds"), statement(MosPair("pair", **PAIR)))
    assert not report.ok
    assert any("rows read DAABBD, stated DABBAD" in message for message in report.statements[0].messages)


def test_two_row_aabb_over_bbaa_fails_on_its_rows_though_the_centroids_coincide(tmp_path):
    drawn = MosPair("pair", **(PAIR | dict(units=4, pattern="DAABBD/DBBAAD")))
    stated = MosPair("pair", **(PAIR | dict(units=4, pattern="DABBAD/DBAABD")))
    report = centroid.check(write(drawn, tmp_path / "pair.gds"), statement(stated, row_pitch_nm=drawn.row_pitch))
    result = report.statements[0]
    assert not report.ok and result.offset_nm == (0.0, 0.0)
    assert result.messages == ["rows read DAABBD/DBBAAD, stated DABBAD/DBAABD"]


def test_latch_pair_with_one_gate_swapped_fails(tmp_path):
    good = LatchPair("pair", **PAIR)
    assert centroid.check(write(good, tmp_path / "good.gds"), statement(good)).ok
    bad = SwappedGate("pair", **PAIR)
    report = centroid.check(write(bad, tmp_path / "bad.gds"), statement(good))
    assert not report.ok
    assert any(message.startswith("unit A2 (row 1, column 5)") and "stated B" in message
               for message in report.statements[0].messages)


def test_missing_and_garbled_gds_fail(tmp_path):
    pair = MosPair("pair", **PAIR)
    with pytest.raises(centroid.CentroidError):
        centroid.check(tmp_path / "missing.gds", statement(pair))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file")
    with pytest.raises(centroid.CentroidError):
        centroid.check(garbled, statement(pair))
