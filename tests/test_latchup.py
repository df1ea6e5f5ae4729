import math
import random
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gilvar import tech
from gilvar.checks.gds import GDS_HEADER
from gilvar.checks.latchup import LatchupError, check, main
from gilvar.engine import pcell_library

CASES = Path(__file__).parent / "cases" / "latchup"
PSD_ENCLOSURE_UM = 0.2  # pSD around the Activ of a drawn tie
LAYERS = {"activ": tech.ACTIV, "psd": tech.PSD, "nwell": tech.NWELL, "pwell_block": tech.PWELL_BLOCK,
          "nsd_block": tech.NSD_BLOCK}


# DRAWER

def load_case(name):
    with open(CASES / f"{name}.toml", "rb") as stream:
        return tomllib.load(stream)


def draw_boxes(layout, cell, shapes, order):
    """N+ boxes are bare Activ, a tie is Activ under a larger pSD, other keys name their layer."""
    def box(layer, corners, grow=0.0):
        x1, y1, x2, y2 = corners
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1 - grow, y1 - grow, x2 + grow, y2 + grow))

    for corners in shapes.get("nplus", [])[::order]:
        box(tech.ACTIV, corners)
    for corners in shapes.get("ties", [])[::order]:
        box(tech.ACTIV, corners)
        box(tech.PSD, corners, PSD_ENCLOSURE_UM)
    for key, layer in LAYERS.items():
        for corners in shapes.get(key, [])[::order]:
            box(layer, corners)


def draw_kit(layout, top, kit):
    pcell_library()
    nmos = layout.create_cell("nmos", tech.PCELL_LIBRARY, kit["nmos"])
    tap = layout.create_cell("ptap1", tech.PCELL_LIBRARY, {})
    activ = layout.layer(*tech.ACTIV)
    device, tie = nmos.dbbox_per_layer(activ), tap.dbbox_per_layer(activ)
    shift = device.left - kit["ptap_gap_um"] - tie.right
    top.insert(db.DCellInstArray(nmos.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(shift, 0))))
    return device, tie.moved(shift, 0)


def draw(case, path, order=1):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("latchup_case")
    draw_boxes(layout, top, case, order)
    if "subcell" in case:
        subcell = case["subcell"]
        child = layout.create_cell("latchup_child")
        draw_boxes(layout, child, subcell, order)
        x, y = subcell["at_um"]
        top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, subcell["rotation"], False, x, y)))
    if "kit" in case:
        draw_kit(layout, top, case["kit"])
    layout.write(str(path))
    return str(path)


def run_case(name, tmp_path, order=1):
    case = load_case(name)
    return case, check(draw(case, tmp_path / f"{name}.gds", order))


def assert_expected(case, report):
    expect = case["expect"]
    assert report.ok == expect["ok"], report.messages
    if "worst_um" in expect:
        assert report.worst_um == pytest.approx(expect["worst_um"], abs=1e-4)
    if "where_um" in expect:
        assert report.where == pytest.approx(tuple(expect["where_um"]), abs=1e-4)
    if "where_x_um" in expect:
        assert report.where[0] == pytest.approx(expect["where_x_um"], abs=1e-4)
    for wanted in expect.get("messages", []):
        assert any(wanted in message for message in report.messages), (wanted, report.messages)
    if not expect["ok"]:
        assert report.messages


# LIMIT

@pytest.mark.parametrize("name", ["edge_19995", "edge_20000", "edge_20005"])
def test_edge_distance_against_the_limit(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("name", ["two_areas_12_21", "two_areas_12_18"])
@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_worst_area_is_independent_of_order(name, order, tmp_path):
    case, report = run_case(name, tmp_path, order)
    assert_expected(case, report)
    assert report.areas == 2


def test_both_orders_give_one_report(tmp_path):
    case = load_case("two_areas_12_21")
    forward = check(draw(case, tmp_path / "forward.gds"))
    backward = check(draw(case, tmp_path / "backward.gds", -1))
    assert (forward.ok, forward.worst_um, forward.where) == (backward.ok, backward.worst_um, backward.where)


# EUCLIDEAN DISTANCE

def test_diagonal_matches_hand_calculation(tmp_path):
    _, report = run_case("diagonal", tmp_path)

    # far corner (15, 13) um, tie corner (2, 2) um
    assert report.worst_um == pytest.approx(math.hypot(13, 11), abs=1e-6)
    assert report.where == pytest.approx((15.0, 13.0), abs=1e-6)


def test_diagonal_past_limit_fails(tmp_path):
    assert_expected(*run_case("diagonal_past_limit", tmp_path))


@pytest.mark.parametrize("name", ["midpoint_between_ties", "ringed_centre", "four_corner_ties"])
def test_worst_away_from_the_corners(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


# DERIVATION

@pytest.mark.parametrize("name", ["nwell_excluded", "nwell_covers_far_end", "pwell_block_excluded",
                                  "nsd_block_excluded", "butted_tie", "hierarchy_rotated"])
def test_nplus_and_ties_are_derived_as_the_kit_does(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("name", ["only_nwell_nplus", "empty_cell"])
def test_no_nplus_passes_with_worst_none(name, tmp_path):
    case, report = run_case(name, tmp_path)
    assert_expected(case, report)
    assert report.worst_um is None and report.where is None and report.areas == 0


@pytest.mark.parametrize("name", ["no_tie", "tie_in_nwell"])
def test_no_tie_fails(name, tmp_path):
    case, report = run_case(name, tmp_path)
    assert_expected(case, report)
    assert report.ties == 0 and report.areas == 1


# KIT DEVICES

@pytest.mark.parametrize("name", ["kit_nmos_ptap_5um", "kit_nmos_ptap_25um"])
def test_kit_nmos_beside_a_ptap(name, tmp_path):
    case = load_case(name)
    layout = db.Layout()
    layout.dbu = 0.001
    device, tie = draw_kit(layout, layout.create_cell("kit_case"), case["kit"])
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    report = check(str(gds))
    assert_expected(case, report)

    # farthest corner of the nmos Activ from the top right corner of the ptap1 Activ
    assert report.worst_um == pytest.approx(math.hypot(device.right - tie.right, device.top - tie.top), abs=1e-4)
    assert report.where == pytest.approx((device.right, device.top), abs=1e-4)


# UNREADABLE INPUT

@pytest.mark.parametrize("head", [b"", GDS_HEADER], ids=["random", "header_then_random"])
def test_garbled_file_fails(head, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(head + random.Random(7).randbytes(4096))
    with pytest.raises(LatchupError):
        check(str(garbled))
    assert main([str(garbled)]) != 0


def test_truncated_gds_fails(tmp_path):
    gds = Path(draw(load_case("two_areas_12_18"), tmp_path / "whole.gds"))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    with pytest.raises(LatchupError):
        check(str(truncated))


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "missing.gds"
    with pytest.raises(LatchupError):
        check(str(missing))
    assert main([str(missing)]) != 0


def test_unknown_cell_is_refused(tmp_path):
    gds = draw(load_case("edge_19995"), tmp_path / "edge.gds")
    with pytest.raises(LatchupError):
        check(gds, cell="nocell")


# COMMAND LINE

def test_command_line_prints_one_line_per_file_and_a_verdict(tmp_path, capsys):
    passing = draw(load_case("edge_19995"), tmp_path / "passing.gds")
    empty = draw(load_case("empty_cell"), tmp_path / "empty.gds")
    assert main([passing, empty]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{passing}: ok") and "worst 19.995 um" in lines[0]
    assert lines[1].startswith(f"{empty}: ok") and "worst none" in lines[1]
    assert any("no N+ Activ in the p-well" in line for line in lines)
    assert lines[-1].startswith("latchup: PASS 2 files")

    failing = draw(load_case("edge_20005"), tmp_path / "failing.gds")
    assert main([passing, failing, str(tmp_path / "missing.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith(f"{failing}: FAIL") for line in lines)
    assert any(line.startswith(f"{tmp_path / 'missing.gds'}: FAIL") for line in lines)
    assert lines[-1].startswith("latchup: FAIL 3 files, 2 failed, worst 20.005 um")


def test_command_line_cell_option(tmp_path, capsys):
    gds = draw(load_case("hierarchy_rotated"), tmp_path / "hierarchy.gds")
    assert main([gds, "--cell", "latchup_child"]) == 1
    assert "no pSD tie" in capsys.readouterr().out
    assert main([gds, "--cell", "latchup_case"]) == 0
