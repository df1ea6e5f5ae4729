import klayout.db as db
import pytest

from gilvar import tech
from gilvar.checks.gds import GDS_HEADER
from gilvar.checks.wide_metal import WideMetalError, check, main

TOPMETAL2 = (134, 0)
STEP = 5  # nm grid
RULES = [  # name, layer, width above, run above, least space, all nm
    ("Metal1 wide 0.22", tech.METAL1, 300, 1000, 220),
    ("Metal2 wide 0.24", tech.METAL2, 390, 1000, 240),
    ("Metal3 wide 0.24", tech.METAL3, 390, 1000, 240),
    ("Metal4 wide 0.24", tech.METAL4, 390, 1000, 240),
    ("Metal5 wide 0.24", tech.METAL5, 390, 1000, 240),
    ("Metal1 very wide 0.6", tech.METAL1, 10000, 10000, 600),
    ("Metal2 very wide 0.6", tech.METAL2, 10000, 10000, 600),
    ("Metal3 very wide 0.6", tech.METAL3, 10000, 10000, 600),
    ("Metal4 very wide 0.6", tech.METAL4, 10000, 10000, 600),
    ("Metal5 very wide 0.6", tech.METAL5, 10000, 10000, 600),
    ("TopMetal2 wide 5", TOPMETAL2, 5000, 50000, 5000),
]
NAMES = [rule[0] for rule in RULES]
NARROW_NM = {5000: 2000}  # neighbour width by width threshold, 200 nm otherwise


# DRAWER

def draw(path, shapes, order=1, dbu=0.001):
    """shapes: (layer, (x1, y1, x2, y2) in nm) boxes in the top cell."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("wide_case")
    for layer, (x1, y1, x2, y2) in shapes[::order]:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000))
    layout.write(str(path))
    return str(path)


def line_and_neighbour(rule, space, width=None, run=None):
    """A line of the rule's width plus a step, a step longer than the run, beside a narrow neighbour.

    The neighbour's length is the run, the line stays long enough to be wide.
    """
    _, layer, threshold, run_threshold, _ = rule
    width = threshold + STEP if width is None else width
    run = run_threshold + STEP if run is None else run
    neighbour = NARROW_NM.get(threshold, 200)
    length = max(run, run_threshold + STEP)
    return [(layer, (0, 0, width, length)), (layer, (width + space, 0, width + space + neighbour, run))]


def result(report, name):
    (found,) = [rule for rule in report.rules if rule.name == name]
    return found


def run_rule(tmp_path, rule, space, **sizes):
    report = check(draw(tmp_path / "case.gds", line_and_neighbour(rule, space, **sizes)))
    return report, result(report, rule[0])


# EACH RULE AT ITS EDGES

@pytest.mark.parametrize("rule", RULES, ids=NAMES)
def test_space_inside_limit_passes(tmp_path, rule):
    space = rule[4] + STEP
    report, found = run_rule(tmp_path, rule, space)
    assert report.ok and found.ok and found.applied
    assert found.worst_um == pytest.approx(space / 1000)
    assert found.violations == []


@pytest.mark.parametrize("rule", RULES, ids=NAMES)
def test_space_at_limit_passes(tmp_path, rule):
    report, found = run_rule(tmp_path, rule, rule[4])
    assert report.ok and found.applied
    assert found.worst_um == pytest.approx(rule[4] / 1000)


@pytest.mark.parametrize("rule", RULES, ids=NAMES)
def test_space_past_limit_fails(tmp_path, rule):
    space = rule[4] - STEP
    report, found = run_rule(tmp_path, rule, space)
    assert not report.ok and not found.ok
    assert found.worst_um == pytest.approx(space / 1000)
    assert [violation.space_um for violation in found.violations] == [pytest.approx(space / 1000)]


@pytest.mark.parametrize("rule", RULES, ids=NAMES)
def test_width_at_threshold_does_not_trigger(tmp_path, rule):
    report, found = run_rule(tmp_path, rule, rule[4] - STEP, width=rule[2])
    assert report.ok and found.ok
    assert not found.applied and found.worst_um is None


@pytest.mark.parametrize("rule", RULES, ids=NAMES)
def test_width_one_step_past_threshold_triggers(tmp_path, rule):
    report, found = run_rule(tmp_path, rule, rule[4] - STEP, width=rule[2] + STEP)
    assert not report.ok and found.applied and len(found.violations) == 1


@pytest.mark.parametrize("rule", RULES, ids=NAMES)
def test_run_at_threshold_does_not_trigger(tmp_path, rule):
    report, found = run_rule(tmp_path, rule, rule[4] - STEP, run=rule[3])
    assert found.ok and not found.applied and found.worst_um is None


@pytest.mark.parametrize("rule", RULES, ids=NAMES)
def test_run_one_step_past_threshold_triggers(tmp_path, rule):
    report, found = run_rule(tmp_path, rule, rule[4] - STEP, run=rule[3] + STEP)
    assert not found.ok and found.applied


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
@pytest.mark.parametrize("rule", RULES, ids=NAMES)
def test_two_violations_report_the_smaller(tmp_path, rule, order):
    name, layer, threshold, run_threshold, limit = rule
    width, run = threshold + STEP, run_threshold + STEP
    neighbour = NARROW_NM.get(threshold, 200)
    near, far = limit - 2 * STEP, limit - STEP
    shapes = [(layer, (0, 0, width, run)),
              (layer, (width + far, 0, width + far + neighbour, run)),
              (layer, (-near - neighbour, 0, -near, run))]
    found = result(check(draw(tmp_path / "two.gds", shapes, order)), name)
    assert not found.ok
    assert found.worst_um == pytest.approx(near / 1000)
    assert [violation.space_um for violation in found.violations] == \
        [pytest.approx(near / 1000), pytest.approx(far / 1000)]


# GEOMETRY

def test_space_and_place_match_a_hand_calculation(tmp_path):
    # Metal2 line 400 nm wide, neighbour 230 nm to its right over 1.5 um
    shapes = [(tech.METAL2, (1000, 2000, 1400, 4000)), (tech.METAL2, (1630, 2500, 1830, 4500))]
    found = result(check(draw(tmp_path / "hand.gds", shapes)), "Metal2 wide 0.24")
    (violation,) = found.violations
    assert violation.space_um == pytest.approx(1.630 - 1.400)
    assert (violation.x_um, violation.y_um) == (pytest.approx((1.400 + 1.630) / 2), pytest.approx((2.5 + 4.0) / 2))
    assert found.worst_um == pytest.approx(0.23)


def test_notch_of_one_polygon_is_a_space(tmp_path):
    # a U whose wide left arm faces its own narrow right arm
    shapes = [(tech.METAL1, (0, 0, 500, 3000)), (tech.METAL1, (0, 0, 1000, 200)),
              (tech.METAL1, (700, 0, 1000, 3000))]
    found = result(check(draw(tmp_path / "notch.gds", shapes)), "Metal1 wide 0.22")
    assert found.worst_um == pytest.approx(0.2)
    assert not found.ok


def test_own_narrow_continuation_is_no_space(tmp_path):
    # a wide line tapering flush into a narrow one, with a stub and a hook on its side
    shapes = [(tech.METAL1, (0, 0, 500, 2000)), (tech.METAL1, (0, 2000, 200, 5000)),
              (tech.METAL1, (500, 900, 700, 1100)), (tech.METAL1, (600, 1100, 700, 2500))]
    found = result(check(draw(tmp_path / "taper.gds", shapes)), "Metal1 wide 0.22")
    assert found.ok and not found.applied
    assert found.wide_parts == 1


@pytest.mark.parametrize("bump, applied", [(1000, False), (1005, True)], ids=["short", "long"])
def test_run_counts_only_where_the_line_is_wide(tmp_path, bump, applied):
    # a narrow line with a wide bump, beside a long neighbour 0.2 um from the bump
    shapes = [(tech.METAL1, (0, 0, 200, 5000)), (tech.METAL1, (0, 2000, 305, 2000 + bump)),
              (tech.METAL1, (505, 0, 705, 5000))]
    found = result(check(draw(tmp_path / "bump.gds", shapes)), "Metal1 wide 0.22")
    assert found.applied == applied
    assert found.ok != applied


def test_slanted_wide_line_fails_unmeasured(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wide_case")
    points = [db.Point(0, 0), db.Point(705, 0), db.Point(3705, 3000), db.Point(3000, 3000)]
    top.shapes(layout.layer(*tech.METAL1)).insert(db.Polygon(points))
    path = str(tmp_path / "slanted.gds")
    layout.write(path)
    report = check(path)
    found = result(report, "Metal1 wide 0.22")
    assert not report.ok and not found.ok
    assert found.messages and all("not measured" in message for message in found.messages)


def test_other_layer_is_no_neighbour(tmp_path):
    shapes = [(tech.METAL1, (0, 0, 305, 1005)), (tech.METAL2, (405, 0, 605, 1005))]
    report = check(draw(tmp_path / "layers.gds", shapes))
    assert report.ok
    assert not any(rule.applied for rule in report.rules)


def test_very_wide_line_is_also_wide(tmp_path):
    shapes = [(tech.METAL3, (0, 0, 10005, 10005)), (tech.METAL3, (10205, 0, 10405, 10005))]
    report = check(draw(tmp_path / "both.gds", shapes))
    assert not result(report, "Metal3 wide 0.24").ok
    assert not result(report, "Metal3 very wide 0.6").ok


def test_subcell_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("wide_top"), layout.create_cell("wide_child")
    metal = layout.layer(*tech.METAL1)
    child.shapes(metal).insert(db.Box(0, 0, 305, 1005))
    top.shapes(metal).insert(db.Box(-1005, -415, 0, -215))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.R90, db.Vector(0, 0))))
    path = str(tmp_path / "hierarchy.gds")
    layout.write(path)
    found = result(check(path), "Metal1 wide 0.22")
    assert [violation.space_um for violation in found.violations] == [pytest.approx(0.215)]


def test_empty_layers_are_reported(tmp_path):
    report = check(draw(tmp_path / "metal1.gds", [(tech.METAL1, (0, 0, 200, 200))]))
    assert report.ok
    assert "nothing to measure on TopMetal2 in wide_case" in report.messages
    assert "nothing to measure on Metal1 in wide_case" not in report.messages


# FAILURES

def test_missing_gds_raises(tmp_path):
    with pytest.raises(WideMetalError, match="no such file"):
        check(str(tmp_path / "absent.gds"))
    assert main([str(tmp_path / "absent.gds")]) == 1


@pytest.mark.parametrize("content", [b"not a layout at all", GDS_HEADER + b"\x02\x58" + bytes(range(40))],
                         ids=["text", "broken stream"])
def test_garbled_gds_raises(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(WideMetalError):
        check(str(path))
    assert main([str(path)]) == 1


def test_missing_cell_raises(tmp_path):
    path = draw(tmp_path / "cell.gds", [(tech.METAL1, (0, 0, 200, 200))])
    with pytest.raises(WideMetalError, match="no cell named"):
        check(path, "absent")
    assert main([path, "--cell", "absent"]) == 1


def test_no_single_top_cell_raises(tmp_path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = str(tmp_path / "tops.gds")
    layout.write(path)
    with pytest.raises(WideMetalError, match="one top cell"):
        check(path)


def test_grid_without_threshold_halves_raises(tmp_path):
    # 0.39 um is 195 units of 2 nm, so the wide part has no exact half width
    path = draw(tmp_path / "grid.gds", [(tech.METAL2, (0, 0, 400, 1000))], dbu=0.002)
    with pytest.raises(WideMetalError, match="no half"):
        check(path)


# COMMAND LINE

def test_main_exit_codes(tmp_path, capsys):
    rule = RULES[0]
    passing = draw(tmp_path / "pass.gds", line_and_neighbour(rule, rule[4]))
    failing = draw(tmp_path / "fail.gds", line_and_neighbour(rule, rule[4] - STEP))
    assert main([passing]) == 0
    assert "wide_metal: PASS" in capsys.readouterr().out
    assert main([failing, "--cell", "wide_case"]) == 1
    output = capsys.readouterr().out
    assert "wide_metal: FAIL" in output
    assert "space 0.215 um" in output
