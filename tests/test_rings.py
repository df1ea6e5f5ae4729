import random
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gilvar import tech
from gilvar.checks.gds import GDS_HEADER
from gilvar.checks.rings import RingsError, check, main

CASES = Path(__file__).parent / "cases" / "rings"
LAYERS = {"Activ": tech.ACTIV, "GatPoly": tech.GATPOLY, "pSD": tech.PSD, "nSD": tech.NSD, "Cont": tech.CONT,
          "Metal1": tech.METAL1, "Via1": tech.VIA1, "Metal2": tech.METAL2, "NWell": tech.NWELL,
          "nBuLay": tech.NBULAY}
CLEARANCE_UM = {"tie": 1.0, "isolation": 3.0}  # guarded box to the ring's inner edge
RING_LAYERS = {  # name, inner and outer edge in nm out from the ring's inner edge
    "tie": [("Activ", 0, 400), ("pSD", -150, 550), ("Metal1", 0, 400)],
    "isolation": [("NWell", 0, 2000), ("nBuLay", 0, 2000), ("Activ", 800, 1200), ("nSD", 650, 1350),
                  ("Metal1", 800, 1200)],
}
CENTRE_LINE_NM = {"tie": 200, "isolation": 1000}  # contact row, out from the ring's inner edge
CONTACT_NM = 160
PITCH_UM = 0.4
ROUTE_NM = 8000  # Metal2 from the ring's left side out to its label
SLOT_REACH_NM = 100000


# SYNTHETIC DRAWER

def load_case(name):
    with open(CASES / f"{name}.toml", "rb") as stream:
        return tomllib.load(stream)


def nm_box(values_um):
    return db.Box(*(round(value * 1000) for value in values_um))


def ring_inner(ring):
    clearance = round(ring.get("clearance_um", CLEARANCE_UM[ring["kind"]]) * 1000)
    return nm_box(ring["guarded_um"]).enlarged(clearance, clearance)


def statements_of(case):
    statements = []
    for ring in case["ring"]:
        statement = {"name": ring["name"], "kind": ring["kind"], "net": ring["net"],
                     "guarded": ring.get("stated_guarded_um", ring["guarded_um"]),
                     "pitch": ring.get("pitch_um", PITCH_UM)}
        if ring.get("state_outer", True):
            reach = max(far for _, _, far in RING_LAYERS[ring["kind"]])
            outer = ring_inner(ring).enlarged(reach, reach)
            statement["outer"] = [outer.left / 1000, outer.bottom / 1000, outer.right / 1000, outer.top / 1000]
        statements.append(statement)
    return statements


def contact_points(ring, line):
    """Contacts per side at the drawn pitch from the side's start corner, with the case's changes."""
    pitch = ring.get("drawn_pitch_nm", round(ring.get("pitch_um", PITCH_UM) * 1000))
    offset = ring.get("offset_nm", 0)
    lengths = {"left": line.height(), "right": line.height(), "bottom": line.width(), "top": line.width()}
    changes = {}
    for change in ring.get("contact", []):
        changes.setdefault(change["side"], {})[change["index"]] = change

    points = set()
    for side, length in lengths.items():
        positions = list(range(offset, length + 1, pitch))
        if ring.get("corners", True):
            positions = sorted(set(positions) | {0, length})
        for index, position in enumerate(positions):
            change = changes.get(side, {}).get(index, {})
            if change.get("remove"):
                continue
            position += change.get("move_nm", 0)
            points.add({"left": (line.left, line.bottom + position), "right": (line.right, line.bottom + position),
                        "bottom": (line.left + position, line.bottom), "top": (line.left + position, line.top)}[side])

    # A corner contact that would overlap a neighbour is left out, so no two contacts merge.
    corners = {(x, y) for x in (line.left, line.right) for y in (line.bottom, line.top)}
    points = {point for point in points if point not in corners or not any(
        max(abs(point[0] - other[0]), abs(point[1] - other[1])) < CONTACT_NM for other in points - corners)}

    on_side = {"left": lambda x, y: x == line.left, "right": lambda x, y: x == line.right,
               "bottom": lambda x, y: y == line.bottom, "top": lambda x, y: y == line.top}
    omitted = ring.get("omit_sides", [])
    return sorted(point for point in points if not any(on_side[side](*point) for side in omitted))


def slot(line, cut, pitch):
    """A cut across one side, between two contacts near the middle of the side."""
    width = cut.get("width_nm", 5)
    middle = line.center()
    if cut["side"] in ("left", "right"):
        at = line.bottom + line.height() // 2 + pitch // 2
        if cut["side"] == "left":
            return db.Box(line.left - SLOT_REACH_NM, at, middle.x, at + width)
        return db.Box(middle.x, at, line.right + SLOT_REACH_NM, at + width)
    at = line.left + line.width() // 2 + pitch // 2
    if cut["side"] == "bottom":
        return db.Box(at, line.bottom - SLOT_REACH_NM, at + width, middle.y)
    return db.Box(at, middle.y, at + width, line.top + SLOT_REACH_NM)


def draw(case, path):
    """A small nmos in each guarded box, ringed as the case says, all coordinates in nm.

    With hierarchy every shape sits in one subcell and only the labels in the top cell.
    A tie ring also gets a Metal1 strap from its bottom side to the nmos source, and
    its label goes on its own Metal1 or on a Metal2 route out to the left.
    """
    step = case.get("dbu_nm", 1)
    shapes = {name: db.Region() for name in LAYERS}
    texts = []

    def add(name, shape):
        shapes[name].insert(shape)

    # cells
    sources = {}
    for guarded in dict.fromkeys(tuple(ring["guarded_um"]) for ring in case["ring"]):
        box = nm_box(guarded)
        active = box.enlarged(-2000, -2000)
        add("Activ", active)
        add("nSD", active.enlarged(200, 200))
        middle = active.center()
        add("GatPoly", db.Box(middle.x - 250, active.bottom - 300, middle.x + 250, active.top + 300))
        for x in (middle.x - 1000, middle.x + 1000):
            add("Cont", db.Box(x - 80, middle.y - 80, x + 80, middle.y + 80))
            add("Metal1", db.Box(x - 250, active.bottom, x + 250, active.top))
        texts.append(("Metal1", "OUT", middle.x + 1000, middle.y))
        sources[guarded] = (middle.x - 1000, active.bottom)

    # rings
    for ring in case["ring"]:
        kind = ring["kind"]
        inner = ring_inner(ring)
        line = inner.enlarged(CENTRE_LINE_NM[kind], CENTRE_LINE_NM[kind])
        pitch = ring.get("drawn_pitch_nm", round(ring.get("pitch_um", PITCH_UM) * 1000))
        for name, near, far in RING_LAYERS[kind]:
            if name in ring.get("omit_layers", []):
                continue
            annulus = db.Region(inner.enlarged(far, far)) - db.Region(inner.enlarged(near, near))
            for cut in ring.get("cut", []):
                if cut["layer"] == name:
                    annulus -= db.Region(slot(line, cut, pitch))
            add(name, annulus)
        for x, y in contact_points(ring, line):
            add("Cont", db.Box(x - CONTACT_NM // 2, y - CONTACT_NM // 2, x + CONTACT_NM // 2, y + CONTACT_NM // 2))

        if kind == "tie" and ring.get("strap", True):
            x, y = sources[tuple(ring["guarded_um"])]
            add("Metal1", db.Box(x - 250, line.bottom, x + 250, y))

        # labels
        label = ring.get("label", ring["net"])
        middle = line.bottom + line.height() // 2
        if label and ring.get("label_on", "Metal1") == "Metal2":
            if ring.get("via", True):
                add("Via1", db.Box(line.left - 95, middle - 95, line.left + 95, middle + 95))
            add("Metal2", db.Box(line.left - ROUTE_NM, middle - 200, line.left + 200, middle + 200))
            texts.append(("Metal2", label, line.left - ROUTE_NM + 200, middle))
        elif label:
            texts.append(("Metal1", label, line.left, middle))
        for extra in ring.get("extra_labels", []):
            texts.append(("Metal1", extra, line.left, middle))

    layout = db.Layout()
    layout.dbu = step / 1000
    top = layout.create_cell("rings_case")
    drawing = top
    if case.get("hierarchy"):
        drawing = layout.create_cell("rings_drawing")
        top.insert(db.CellInstArray(drawing.cell_index(), db.Trans()))
    scale = db.ICplxTrans(1 / step)
    for name, region in shapes.items():
        drawing.shapes(layout.layer(*LAYERS[name])).insert(region.transformed(scale))
    for metal, text, x, y in texts:
        layer = layout.layer(tech.METALS[metal][0], tech.LABEL_DATATYPE)
        top.shapes(layer).insert(db.Text(text, x // step, y // step))
    layout.write(str(path))
    return str(path)


def run_case(name, tmp_path, statements=None):
    case = load_case(name)
    gds = draw(case, tmp_path / f"{name}.gds")
    return case, check(gds, statements or statements_of(case))


def assert_expected(case, report):
    expect = case["expect"]
    results = {result.name: result for result in report.rings}
    messages = report.messages + [message for result in report.rings for message in result.messages]
    assert report.ok == expect["ok"], messages
    if "worst_gap_nm" in expect:
        assert report.worst_gap_nm == pytest.approx(expect["worst_gap_nm"], abs=1e-9)
    for name, ok in expect.get("ring_ok", {}).items():
        assert results[name].ok == ok, results[name].messages
    for name, gaps in expect.get("gaps_nm", {}).items():
        assert results[name].gaps_nm == pytest.approx(gaps, abs=1e-9)
    for name, layers in expect.get("layers", {}).items():
        found = {layer.name: [layer.polygons, layer.holes] for layer in results[name].layers}
        assert found == layers
    for name, reached in expect.get("reached", {}).items():
        assert results[name].reached == reached
    for wanted in expect.get("messages", []):
        assert any(wanted in message for message in messages), (wanted, messages)
    if not expect["ok"]:
        assert messages


# CLOSED RINGS

@pytest.mark.parametrize("name", ["closed_both", "closed_both_5nm_dbu", "closed_both_hierarchy", "closed_tie",
                                  "closed_isolation"])
def test_closed_rings_pass(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


# GAPS IN CONTINUOUS LAYERS

@pytest.mark.parametrize("name", ["nwell_gap_5nm", "nbulay_gap_5nm", "metal1_gap_5nm", "activ_gap_5nm",
                                  "psd_gap_5nm", "ntap_metal1_gap_5nm", "nwell_gap_5nm_dbu"])
def test_gap_of_one_grid_step_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


def test_missing_nwell_fails(tmp_path):
    assert_expected(*run_case("no_nwell", tmp_path))


def test_ring_not_around_its_cell_fails(tmp_path):
    assert_expected(*run_case("guarded_sticks_in", tmp_path))


def test_ring_crossed_by_its_cell_without_outer_box_fails(tmp_path):
    assert_expected(*run_case("guarded_sticks_through", tmp_path))


# CONTACTS

@pytest.mark.parametrize("name", ["tie_side_contacts_removed", "isolation_side_contacts_removed"])
def test_contacts_of_one_side_removed_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("name", ["tie_no_contacts", "isolation_no_contacts"])
def test_no_contacts_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("name", ["contact_pitch_405", "first_contact_400", "first_contact_405"])
def test_contact_gap_against_the_pitch(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


def test_contact_gap_matches_hand_calculation(tmp_path):
    _, report = run_case("two_rings_21_15", tmp_path)
    ring = next(result for result in report.rings if result.name == "A")

    # bottom contacts 9 and 11 at 3.6 um and 4.4 + 0.04 um from the corner, contact 10 removed
    assert ring.gaps_nm["bottom"] == pytest.approx(4440 - 3600, abs=1e-9)
    assert ring.gaps_nm["left"] == pytest.approx(400, abs=1e-9)


@pytest.mark.parametrize("name", ["two_rings_21_15", "two_rings_within"])
@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_worst_gap_is_independent_of_order(name, order, tmp_path):
    case = load_case(name)
    case, report = run_case(name, tmp_path, statements_of(case)[::order])
    assert_expected(case, report)
    assert sorted(result.largest_gap_nm for result in report.rings) == pytest.approx(
        sorted(case["expect"]["largest_gaps_nm"]))


# NETS

@pytest.mark.parametrize("name", ["wrong_net", "label_unconnected", "two_nets", "no_label"])
def test_ring_not_tied_to_its_net_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


# UNREADABLE INPUT

@pytest.mark.parametrize("head", [b"", GDS_HEADER], ids=["random", "header_then_random"])
def test_garbled_file_fails(head, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(head + random.Random(7).randbytes(4096))
    with pytest.raises(RingsError):
        check(str(garbled), statements_of(load_case("closed_both")))
    assert main([str(garbled), "--ring", "T:tie:VSS:0,0,10,8:0.4"]) != 0


def test_truncated_gds_fails(tmp_path):
    gds = Path(draw(load_case("closed_both"), tmp_path / "whole.gds"))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    with pytest.raises(RingsError):
        check(str(truncated), statements_of(load_case("closed_both")))


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "missing.gds"
    with pytest.raises(RingsError):
        check(str(missing), statements_of(load_case("closed_both")))
    assert main([str(missing), "--ring", "T:tie:VSS:0,0,10,8:0.4"]) != 0


TIE = {"name": "T", "kind": "tie", "net": "VSS", "guarded": [0.0, 0.0, 10.0, 8.0], "pitch": 0.4}


@pytest.mark.parametrize("statements", [
    [],
    [dict(TIE, kind="nokind")],
    [dict(TIE, net="")],
    [dict(TIE, guarded=[10.0, 0.0, 0.0, 8.0])],
    [dict(TIE, guarded=[0.0, 0.0, 10.0])],
    [dict(TIE, pitch=0)],
    [dict(TIE, outer=[-1.5, -1.5, 9.0, 9.5])],
    [dict(TIE, width=0.4)],
    [TIE, TIE],
], ids=["none", "unknown_kind", "no_net", "empty_guarded", "three_numbers", "zero_pitch", "guarded_outside_outer",
        "unknown_field", "repeated_name"])
def test_bad_statement_is_refused(statements, tmp_path):
    gds = draw(load_case("closed_tie"), tmp_path / "closed_tie.gds")
    with pytest.raises(RingsError):
        check(gds, statements)


# COMMAND LINE

def test_command_line_prints_rings_and_verdict(tmp_path, capsys):
    gds = draw(load_case("closed_both"), tmp_path / "closed_both.gds")
    rings = ["--ring", "T:tie:VSS:0,0,10,8:0.4:-1.55,-1.55,11.55,9.55",
             "--ring", "I:isolation:VDD:0,0,10,8:0.4:-5,-5,15,13"]
    assert main([gds, *rings]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("T: ok") and "reaches VSS" in lines[0]
    assert lines[1].startswith("I: ok") and "NWell 1/1" in lines[1]
    assert lines[-1] == "rings: PASS 2 rings, worst contact gap 400.0 nm"

    assert main([gds, "--ring", "T:tie:VDD:0,0,10,8:0.4:-1.55,-1.55,11.55,9.55"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "reaches VSS, stated VDD" in lines[1]
    assert lines[-1].startswith("rings: FAIL")
    with pytest.raises(SystemExit):
        main([gds, "--ring", "T:tie:VSS:0,0,10:0.4"])
