import pytest
import klayout.db as db

from gilvar import library, mos, tech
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


def test_row_places_each_device_at_its_own_size_with_one_finger_dummies_of_its_neighbours():
    row = MosRow("row", row=ROW)
    devices = row.devices()
    assert [device.name for device in devices] == ["dummy_left1", "tail", "hold", "dummy_right1"]
    assert [dict(device.sizes)["w"] for device in devices] == ["2u", "4u", "0.3u", "0.3u"]
    assert [dict(device.sizes)["ng"] for device in devices] == ["1", "2", "1", "1"]
    assert row.ports == ("TAIL", "CLK", "TN", "SA", "VSS")


def test_row_shares_columns_of_one_net_and_finger_width_and_breaks_elsewhere():
    dummy, tail, hold, last = MosRow("row", row=ROW).devices()
    width = mos.device_width
    assert tail.x == dummy.x + width(dummy) - mos.COLUMN                 # VSS, 2 um fingers
    assert hold.x == tail.x + width(tail) + mos.BREAK                    # VSS, but 2 um against 0.3 um
    assert hold.mirror and last.x == hold.x + width(hold) - mos.COLUMN   # turned so that VSS meets the dummy
    assert mos.column_nets(hold.nets, 1, hold.mirror) == ["TN", "VSS"]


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


@pytest.mark.parametrize("step", [5, -5])
def test_unit_moved_one_grid_step_on_the_shared_strip_fails(step, tmp_path):
    pair = MosPair("pair", **PAIR)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = tech.TECHNOLOGY
    cell, shift = pair.drawn(layout)
    b2 = next(device for device in pair.devices() if device.name == "B2")
    moved = [instance for instance in cell.each_inst() if instance.trans.disp.x == b2.x + shift[0]]
    assert len(moved) == 1
    moved[0].transform(db.Trans(step, 0))
    layout.write(str(tmp_path / "moved.gds"))
    report = centroid.check(tmp_path / "moved.gds", statement(pair))
    result = report.statements[0]
    assert not report.ok and result.offset_nm == (step / 2, 0.0)
    assert any(message.startswith("unit B2 (row 1, column 4)") for message in result.messages)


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


# STATED COLUMNS AND FINGERS

def test_columns_stated_one_grid_step_off_name_the_unit(tmp_path):
    pair = MosPair("pair", **PAIR)
    gds = write(pair, tmp_path / "pair.gds")
    columns = pair.columns_nm()
    assert centroid.check(gds, statement(pair, columns_nm=columns)).ok
    columns[0][3] += 5
    result = centroid.check(gds, statement(pair, columns_nm=columns)).statements[0]
    assert [message.split(" at ")[0] for message in result.messages] == ["unit B2 (row 1, column 4)"]


def test_fingers_that_do_not_make_whole_units_fail(tmp_path):
    pair = MosPair("pair", **PAIR)
    result = centroid.check(write(pair, tmp_path / "pair.gds"), statement(pair, fingers=3)).statements[0]
    assert not result.ok
    assert any("not a whole number of units of 3" in message for message in result.messages)


@pytest.mark.parametrize("change", [
    dict(columns_nm=[[0, 1020, 2040, 3060, 4080]]),            # one short of the row
    dict(columns_nm=[[5, 1530, 2550, 3570, 4590, 6120]]),      # not from 0
    dict(columns_nm=[[0, 2550, 1530, 3570, 4590, 6120]]),      # not rising
    dict(columns_nm=[[0, "1530", 2550, 3570, 4590, 6120]]),
    dict(columns_nm=[0, 1530, 2550, 3570, 4590, 6120]),        # not a list a row
    dict(fingers=0),
    dict(fingers="2"),
])
def test_garbled_columns_or_fingers_are_refused(change, tmp_path):
    pair = MosPair("pair", **PAIR)
    with pytest.raises(centroid.CentroidError, match="columns|fingers"):
        centroid.check(write(pair, tmp_path / "pair.gds"), statement(pair, **change))


def test_fingers_of_npn_units_are_refused(tmp_path):
    pair = MosPair("pair", **PAIR)
    wrong = statement(pair)[0] | {"kind": "npn", "fingers": 2, "dummy": None, "sides": {"A": "DA", "B": "DB"}}
    with pytest.raises(centroid.CentroidError, match="fingers"):
        centroid.check(write(pair, tmp_path / "pair.gds"), [wrong])
