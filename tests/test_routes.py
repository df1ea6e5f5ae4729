import random
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gilvar import tech
from gilvar.checks import routes
from gilvar.checks.gds import GDS_HEADER
from gilvar.checks.routes import RoutesError, check, main

from probes import labels_to_probes

CASES = Path(__file__).parent / "cases" / "routes"
LAYERS = {"Metal2": tech.METAL2, "Via2": tech.VIA2, "Metal3": tech.METAL3}
ROUTE_LAYER = "Metal3"
WIDTH_NM = 400
GAP_NM = 300
SHIELD_NM = 400
LABELS = {"P": "P_START", "N": "N_START"}
SHIELD = "VSS"
LABEL_INSET_NM = 100  # labels sit this far in from the end of their line


# SYNTHETIC DRAWER

def load_case(name):
    with open(CASES / f"{name}.toml", "rb") as stream:
        return tomllib.load(stream)


def sign(value):
    return (value > 0) - (value < 0)


def directions(points):
    return [(sign(b[0] - a[0]), sign(b[1] - a[1])) for a, b in zip(points, points[1:])]


def centre_length(points):
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))


def offset(points, distance):
    """The Manhattan line at distance to the left of the direction of travel, each bend moved along both normals."""
    normals = [(-dy, dx) for dx, dy in directions(points)]
    moves = [normals[0]]
    for before, after in zip(normals, normals[1:]):
        moves.append(before if before == after else (before[0] + after[0], before[1] + after[1]))
    moves.append(normals[-1])
    return [[x + distance * mx, y + distance * my] for (x, y), (mx, my) in zip(points, moves)]


def segment_boxes(points, width):
    """One rectangle per segment, flush at both ends of the line, reaching over each bend by half the width."""
    half = width // 2
    boxes = []
    last = len(points) - 2
    for index, ((ax, ay), (bx, by), (dx, dy)) in enumerate(zip(points, points[1:], directions(points))):
        before = 0 if index == 0 else half
        after = 0 if index == last else half
        ax, ay, bx, by = ax - dx * before, ay - dy * before, bx + dx * after, by + dy * after
        boxes.append(db.Box(min(ax, bx) - half * abs(dy), min(ay, by) - half * abs(dx),
                            max(ax, bx) + half * abs(dy), max(ay, by) + half * abs(dx)))
    return boxes


def inset(points, from_end=False):
    """A point LABEL_INSET_NM along the line from its start, or back from its end."""
    (ax, ay), (bx, by) = (points[-1], points[-2]) if from_end else (points[0], points[1])
    return ax + sign(bx - ax) * LABEL_INSET_NM, ay + sign(by - ay) * LABEL_INSET_NM


def halves_of(route):
    """P from the case, N its mirror about x = 0 unless the case draws it, each with the case's changes."""
    first = route["p_nm"]
    halves = {"P": {"points_nm": first}, "N": {"points_nm": [[-x, y] for x, y in first]}}
    for name, half in halves.items():
        half.update(route.get(name, {}))
    return halves


def statements_of(case):
    statements = []
    for route in case["route"]:
        statement = {"name": route["name"], "layer": ROUTE_LAYER, "width_nm": WIDTH_NM, "gap_nm": GAP_NM,
                     "halves": dict(route.get("labels", LABELS)), "shield": SHIELD}
        statement.update(route.get("statement", {}))
        statements.append(statement)
    return statements


def draw(case, path):
    """Each route's halves on Metal3 with a shield line on both sides of each, all coordinates in nm.

    Each shield line carries a VSS label near both its ends. With hierarchy every shape
    sits in one subcell and only the labels in the top cell; with paths the halves and
    shields are GDS paths rather than polygons.
    """
    step = case.get("dbu_nm", 1)
    shapes = {name: db.Region() for name in LAYERS}
    paths = []
    texts = []

    def line(points, width):
        if case.get("paths"):
            paths.append(db.Path([db.Point(x, y) for x, y in points], width, 0, 0))
        else:
            for box in segment_boxes(points, width):
                shapes[ROUTE_LAYER].insert(box)

    for route in case["route"]:
        labels = route.get("labels", LABELS)
        for name, half in halves_of(route).items():
            points = half["points_nm"]
            width = half.get("width_nm", WIDTH_NM)
            line(points, width)

            # shields
            reach = width // 2 + half.get("shield_gap_nm", GAP_NM) + SHIELD_NM // 2
            for side in (1, -1):
                shield = offset(points, side * reach)
                line(shield, SHIELD_NM)
                for from_end in (False, True):
                    texts.append((ROUTE_LAYER, SHIELD, *inset(shield, from_end)))

            # label
            label = half.get("label", labels[name])
            if label:
                x, y = half.get("label_at_nm", inset(points))
                texts.append((half.get("label_metal", ROUTE_LAYER), label, x, y))

    for shape in case.get("shape", []):
        shapes[shape["layer"]].insert(db.Box(*shape["box_nm"]))
    for cut in case.get("cut", []):
        shapes[cut["layer"]] -= db.Region(db.Box(*cut["box_nm"]))

    layout = db.Layout()
    layout.dbu = step / 1000
    top = layout.create_cell("routes_case")
    drawing = top
    if case.get("hierarchy"):
        drawing = layout.create_cell("routes_drawing")
        top.insert(db.CellInstArray(drawing.cell_index(), db.Trans()))
    scale = db.ICplxTrans(1 / step)
    for name, region in shapes.items():
        drawing.shapes(layout.layer(*LAYERS[name])).insert(region.transformed(scale))
    for drawn in paths:
        drawing.shapes(layout.layer(*LAYERS[ROUTE_LAYER])).insert(drawn.transformed(scale))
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
    results = {result.name: result for result in report.statements}
    messages = report.messages + [message for result in report.statements for message in result.messages]
    assert report.ok == expect["ok"], messages
    for name, ok in expect.get("route_ok", {}).items():
        assert results[name].ok == ok, results[name].messages
    for name, lengths in expect.get("lengths_nm", {}).items():
        assert results[name].lengths_nm == pytest.approx(lengths, abs=1e-9)
        assert results[name].gdstk_nm == pytest.approx(lengths, abs=1e-6)
    for name, difference in expect.get("difference_nm", {}).items():
        assert results[name].difference_nm == pytest.approx(difference, abs=1e-9)
    for name, longer in expect.get("longer", {}).items():
        assert results[name].longer == longer
    for name, count in expect.get("unshielded", {}).items():
        assert len(results[name].unshielded) == count, results[name].messages
    for wanted in expect.get("messages", []):
        assert any(wanted in message for message in messages), (wanted, messages)
    if expect["ok"]:
        assert not messages
    else:
        assert messages


# LENGTH IDENTITY

@pytest.mark.parametrize("points", [
    [[0, 0], [10000, 0]],
    [[0, 0], [10000, 0], [10000, 5000]],
    [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 20000]],
    [[0, 0], [0, 5000], [10, 5000], [10, 10000]],
    [[0, 0], [0, 5000], [3000, 5000], [3000, 0]],
], ids=["straight", "one_bend", "two_bends", "jog_10nm", "u_turn"])
def test_perimeter_over_two_less_width_is_the_centre_line(points):
    shape = db.Region(segment_boxes(points, WIDTH_NM)).merged()
    polygon = next(shape.each())
    assert shape.count() == 1 and polygon.holes() == 0
    assert polygon.perimeter() / 2 - WIDTH_NM == centre_length(points)
    assert shape.area() / WIDTH_NM == centre_length(points)


def test_length_matches_hand_calculation(tmp_path):
    _, report = run_case("bent_once", tmp_path)
    result = report.statements[0]

    # P runs (-10700, 0) to (-700, 0) to (-700, 5000): 10000 + 5000 nm
    assert result.lengths_nm["P"] == 15000
    assert result.gdstk_nm["P"] == pytest.approx(15000, abs=1e-6)

    _, report = run_case("bent", tmp_path)
    result = report.statements[0]

    # P runs (-700, 0) to (-700, 10000) to (-5700, 10000) to (-5700, 20000): 10000 + 5000 + 10000 nm
    assert result.lengths_nm["P"] == 25000


@pytest.mark.parametrize("name", ["straight", "bent", "bent_once", "bent_jog_10nm", "bent_n_5nm_longer"])
def test_lengths_are_the_drawn_centre_lines(name, tmp_path):
    case, report = run_case(name, tmp_path)
    for route, result in zip(case["route"], report.statements):
        drawn = {half: centre_length(values["points_nm"]) for half, values in halves_of(route).items()}
        assert result.lengths_nm == drawn
        assert result.gdstk_nm == pytest.approx(drawn, abs=1e-6)


# EQUAL HALVES

@pytest.mark.parametrize("name", ["straight", "bent", "bent_once", "straight_hierarchy", "bent_5nm_dbu",
                                  "bent_as_paths", "pin_vias"])
def test_equal_halves_pass(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


def test_one_grid_step_longer_passes(tmp_path):
    assert_expected(*run_case("bent_n_5nm_longer", tmp_path))


def test_jog_of_10nm_fails(tmp_path):
    assert_expected(*run_case("bent_jog_10nm", tmp_path))


@pytest.mark.parametrize("name", ["straight_p_longer", "straight_n_longer"])
def test_unequal_halves_name_the_longer(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_worst_difference_is_independent_of_order(order, tmp_path):
    case = load_case("two_routes")
    case, report = run_case("two_routes", tmp_path, statements_of(case)[::order])
    assert_expected(case, report)
    assert report.worst_difference_nm == pytest.approx(case["expect"]["worst_difference_nm"], abs=1e-9)
    assert [result.name for result in report.statements] == [route["name"] for route in case["route"]][::order]


def test_readings_that_disagree_fail(tmp_path, monkeypatch):
    gds = draw(load_case("straight"), tmp_path / "straight.gds")
    area_over = routes.Areas.area_over

    def six_nm_more(self, layer, points):
        return area_over(self, layer, points) + 6 * WIDTH_NM

    monkeypatch.setattr(routes.Areas, "area_over", six_nm_more)
    report = check(gds, statements_of(load_case("straight")))
    assert not report.ok
    result = report.statements[0]
    assert result.gdstk_nm == {"P": 20006, "N": 20006}
    assert "half P: 20000.0 nm from the perimeter but 20006.0 nm from the gdstk area" in result.messages[0]


# HALF SHAPE

@pytest.mark.parametrize("name", ["hole", "notch", "bump_2nm", "wide_410"])
def test_half_not_a_path_of_the_width_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


# SHIELD

def test_missing_shield_segment_fails_with_its_place(tmp_path):
    case, report = run_case("bent_shield_cut", tmp_path)
    assert_expected(case, report)
    [(half, *place)] = report.statements[0].unshielded
    assert half == "P" and place == pytest.approx((-5.9, 9.499, -1.9, 9.5), abs=1e-9)


@pytest.mark.parametrize("name", ["straight_shield_short_end", "straight_shield_short_start"])
def test_shield_short_of_an_end_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("name", ["shield_closer", "shield_farther", "shield_label_missing"])
def test_shield_off_the_gap_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


@pytest.mark.parametrize("name", ["short_on_metal3", "short_through_metal2", "halves_shorted"])
def test_short_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


# LABELS

@pytest.mark.parametrize("name", ["label_missing", "label_off_metal", "label_on_metal2"])
def test_label_not_on_the_half_fails(name, tmp_path):
    assert_expected(*run_case(name, tmp_path))


# NETS BY PROBE

@pytest.mark.parametrize("names", [["P_START", "N_START", "VSS"], ["P_START", "N_START"], ["VSS"]],
                         ids=["all", "halves", "shield"])
def test_probes_where_the_labels_were_give_the_labels_result(names, tmp_path):
    case = load_case("straight_shield_joined")
    gds = draw(case, tmp_path / "straight_shield_joined.gds")
    by_label = check(gds, statements_of(case))
    probes = labels_to_probes(gds, names)
    assert not check(gds, statements_of(case)).ok

    report = check(gds, [dict(statement, probes=probes) for statement in statements_of(case)])
    assert_expected(case, report)
    assert report.worst_difference_nm == by_label.worst_difference_nm
    [result], [labelled] = report.statements, by_label.statements
    assert (result.lengths_nm, result.gdstk_nm, result.unshielded) == \
        (labelled.lengths_nm, labelled.gdstk_nm, labelled.unshielded)


def test_probed_half_still_finds_a_longer_half(tmp_path):
    gds = draw(load_case("straight_n_longer"), tmp_path / "straight_n_longer.gds")
    probes = labels_to_probes(gds, ["N_START"])
    report = check(gds, [dict(statements_of(load_case("straight_n_longer"))[0], probes=probes)])
    assert not report.ok and report.statements[0].longer == "N"


@pytest.mark.parametrize(("net", "point", "ok"), [
    ("P_START", [-501, 10000], True),
    ("P_START", [-499, 10000], False),
    ("VSS", [-1599, 10000], True),
    ("VSS", [-1601, 10000], False),
], ids=["half_inside", "half_just_past", "shield_inside", "shield_just_past"])
def test_probe_on_no_shape_fails(net, point, ok, tmp_path):
    """P runs from x -900 to -500 nm and its left shield from -1600 to -1200; the labels stay."""
    case = load_case("straight_shield_joined")
    gds = draw(case, tmp_path / "straight_shield_joined.gds")
    report = check(gds, [dict(statements_of(case)[0], probes={net: {"layer": "Metal3", "point_nm": point}})])
    assert report.ok == ok, report.statements[0].messages
    if not ok:
        place = f"({point[0] / 1000:.3f}, {point[1] / 1000:.3f}) um"
        who = "half P" if net == "P_START" else "shield"
        assert f"{who}: probe of {net} at {place} lies on no Metal3" in report.statements[0].messages


def test_probed_nets_need_no_labels(tmp_path):
    case = load_case("straight_shield_joined")
    gds = draw(case, tmp_path / "straight_shield_joined.gds")
    probes = labels_to_probes(gds, ["P_START", "N_START", "VSS"])
    report = check(gds, [dict(statements_of(case)[0], probes=probes)])
    assert report.ok and not report.messages


ON_P = {"layer": "Metal3", "point_nm": [-700, 10000]}


@pytest.mark.parametrize("probes", [
    {"P_START": dict(ON_P, layer="Metal7")},
    {"P_START": dict(ON_P, layer="Metal2")},
    {"VSS": dict(ON_P, layer="Via2")},
    {"P_START": dict(ON_P, point_nm=[-700])},
    {"P_START": dict(ON_P, point_nm=[-700, 10000, 0])},
    {"P_START": dict(ON_P, point_nm=["-700", "10000"])},
    {"P_START": dict(ON_P, point_nm=[True, 10000])},
    {"P_START": dict(ON_P, point_nm=[-700, float("inf")])},
    {"P_START": {"point_nm": [-700, 10000]}},
    {"P_START": dict(ON_P, net="P")},
    {"P_START": "Metal3"},
    [("P_START", ON_P)],
    {"Q_START": ON_P},
], ids=["unknown_layer", "half_off_the_route_layer", "shield_on_a_via", "one_number", "three_numbers", "strings",
        "boolean", "infinite", "no_layer", "extra_key", "not_a_table", "probes_not_a_table", "not_a_net_of_the_route"])
def test_garbled_probe_is_refused(probes, tmp_path):
    gds = draw(load_case("straight"), tmp_path / "straight.gds")
    with pytest.raises(RoutesError, match="probe"):
        check(gds, [dict(statements_of(load_case("straight"))[0], probes=probes)])


# UNREADABLE INPUT

@pytest.mark.parametrize("head", [b"", GDS_HEADER], ids=["random", "header_then_random"])
def test_garbled_file_fails(head, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(head + random.Random(7).randbytes(4096))
    with pytest.raises(RoutesError):
        check(str(garbled), statements_of(load_case("straight")))
    assert main([str(garbled), "--route", "pair:Metal3:400:300:P_START,N_START:VSS"]) == 1


def test_truncated_gds_fails(tmp_path):
    gds = Path(draw(load_case("straight"), tmp_path / "whole.gds"))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    with pytest.raises(RoutesError):
        check(str(truncated), statements_of(load_case("straight")))


def test_missing_file_fails(tmp_path):
    missing = tmp_path / "missing.gds"
    with pytest.raises(RoutesError):
        check(str(missing), statements_of(load_case("straight")))
    assert main([str(missing), "--route", "pair:Metal3:400:300:P_START,N_START:VSS"]) == 1


def test_missing_cell_fails(tmp_path):
    gds = draw(load_case("straight"), tmp_path / "straight.gds")
    with pytest.raises(RoutesError):
        check(gds, statements_of(load_case("straight")), cell="no_such_cell")
    assert check(gds, statements_of(load_case("straight")), cell="routes_case").ok


def test_width_off_the_database_unit_fails(tmp_path):
    case = load_case("bent_5nm_dbu")
    statements = [dict(statements_of(case)[0], width_nm=402)]
    _, report = run_case("bent_5nm_dbu", tmp_path, statements)
    assert not report.ok
    assert "width 402 nm or gap 300 nm is not a whole number of database units of 5 nm" in \
        report.statements[0].messages[0]


ROUTE = {"name": "pair", "layer": "Metal3", "width_nm": 400, "gap_nm": 300, "halves": dict(LABELS), "shield": "VSS"}


@pytest.mark.parametrize("statements", [
    [],
    [dict(ROUTE, name="")],
    [dict(ROUTE, layer="Metal7")],
    [dict(ROUTE, width_nm=0)],
    [dict(ROUTE, width_nm=400.0)],
    [dict(ROUTE, gap_nm=-300)],
    [dict(ROUTE, halves={"P": "P_START"})],
    [dict(ROUTE, halves={"P": "P_START", "N": "P_START"})],
    [dict(ROUTE, halves={"P": "P_START", "N": ""})],
    [dict(ROUTE, shield="P_START")],
    [dict(ROUTE, shield="")],
    [dict(ROUTE, pitch=0.4)],
    [ROUTE, ROUTE],
], ids=["none", "no_name", "unknown_layer", "zero_width", "float_width", "negative_gap", "one_half", "same_labels",
        "empty_label", "shield_is_a_half", "no_shield", "unknown_field", "repeated_name"])
def test_bad_statement_is_refused(statements, tmp_path):
    gds = draw(load_case("straight"), tmp_path / "straight.gds")
    with pytest.raises(RoutesError):
        check(gds, statements)


# COMMAND LINE

def test_command_line_prints_routes_and_verdict(tmp_path, capsys):
    gds = draw(load_case("bent"), tmp_path / "bent.gds")
    assert main([gds, "--route", "pair:Metal3:400:300:P_START,N_START:VSS"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "pair: ok   P 25000.0 nm (gdstk 25000.0)  N 25000.0 nm (gdstk 25000.0)  difference 0.0 nm"
    assert lines[-1] == "routes: PASS 1 routes, worst difference 0.0 nm"

    gds = draw(load_case("straight_n_longer"), tmp_path / "longer.gds")
    assert main([gds, "--route", "pair:Metal3:400:300:P_START,N_START:VSS", "--cell", "routes_case"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("pair: FAIL")
    assert lines[1] == "  half N is longer: P 20000.0 nm, N 20100.0 nm, 100.0 nm apart, at most 5 nm"
    assert lines[-1] == "routes: FAIL 1 routes, worst difference 100.0 nm"

    for bad in ["pair:Metal3:400:300:P_START:VSS", "pair:Metal3:wide:300:P_START,N_START:VSS", "pair:Metal3:400"]:
        with pytest.raises(SystemExit):
            main([gds, "--route", bad])
