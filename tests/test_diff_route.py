import klayout.db as db
import pytest

from gilvar import tech
from gilvar.primitives.diff_route import DiffRoute, path_region
from gilvar.primitives.loaded_route import LoadedRoute

BENT = ((2.0, 0.0), (2.0, 8.0), (6.0, 8.0), (6.0, 20.0))


@pytest.mark.parametrize("change, parameter", [
    (dict(points=((0.0, 0.0), (0.0, 10.0))), "points"),              # on the axis
    (dict(points=((-2.0, 0.0), (-2.0, 10.0))), "points"),            # left of it
    (dict(points=((2.0, 0.0), (2.0, 5.0), (-2.0, 5.0))), "points"),  # crosses it
    (dict(points=((1.0, 0.0), (1.0, 10.0))), "points"),              # its shield meets the N half's
    (dict(points=((2.0, 0.0), (3.0, 10.0))), "points"),              # diagonal
    (dict(points=((2.0, 0.0), (2.0, 10.002))), "points"),            # off the grid
    (dict(points=((2.0, 0.0),)), "points"),
    (dict(points=((2.0, 0.0), (2.0, 5.0), (2.0, 10.0))), "points"),  # no bend at an inner point
    (dict(points=((2.0, 0.0), (2.0, 5.0), (3.0, 5.0), (3.0, 0.0))), "points"),   # a U too narrow for its shields
    (dict(points=((2.0, 0.0), (2.0, 5.0), (4.035, 5.0), (4.035, 0.0))), "points"),
    (dict(points=((2.0, 0.0), (2.0, 1.195), (6.0, 1.195), (6.0, 20.0))), "points"),   # first segment too short
    (dict(width=0.19), "width"),
    (dict(width=0.405), "width"),
    (dict(gap=0.205), "gap"),
    (dict(width=0.38, gap=0.235, shield_width=0.38, points=((3.0, 0.0), (3.0, 10.0))), None),
    (dict(width=0.5, gap=0.235, points=((3.0, 0.0), (3.0, 10.0))), "gap"),         # wide line, 0.24 um beside it
    (dict(shield_width=0.29), "shield_width"),
    (dict(width=0.24, gap=0.21, shield_width=0.4), "gap"),                          # wide shield, 0.24 um beside it
    (dict(width=0.24, gap=0.21, shield_width=0.38), None),
    (dict(layer="Metal5"), "layer"),
    (dict(axis=0.002), "axis"),
    (dict(strap="middle"), "strap"),
])
def test_route_parameters_past_the_limits_refused(change, parameter):
    if parameter is None:
        assert DiffRoute("route", **change).ports == ("P", "N", "VSS")
        return
    with pytest.raises(ValueError, match=rf"{parameter} = .* is refused"):
        DiffRoute("route", **change)


LEAST = dict(layer="Metal2", width=0.2, gap=0.21, shield_width=0.31)


@pytest.mark.parametrize("points, parameters, accepted", [
    (((2.0, 0.0), (2.0, 0.715)), LEAST, False),        # the route under the least area
    (((2.0, 0.0), (2.0, 0.72)), LEAST, True),
    (((2.0, 0.0), (2.715, 0.0)), LEAST, False),        # the same across
    (((2.0, 0.0), (2.72, 0.0)), LEAST, True),
    (((2.0, 0.0), (2.0, 0.295)), dict(layer="Metal3", width=0.8, gap=0.24, shield_width=0.8), False),   # no via landing
    (((2.0, 0.0), (2.0, 0.3)), dict(layer="Metal3", width=0.8, gap=0.24, shield_width=0.8), True),
    (((2.0, 0.0), (2.0, 0.355)), dict(layer="Metal4", width=0.4, gap=0.3, shield_width=0.4), False),    # 0.144 um2 over 0.4 um
    (((2.0, 0.0), (2.0, 0.36)), dict(layer="Metal4", width=0.4, gap=0.3, shield_width=0.4), True),
])
def test_straight_route_just_under_its_least_length_refused(points, parameters, accepted):
    if accepted:
        assert DiffRoute("route", points=points, **parameters).ports
        return
    with pytest.raises(ValueError, match=r"points = .* is refused: legal a straight route at least"):
        DiffRoute("route", points=points, **parameters)


def test_end_segment_just_long_enough_accepted():
    assert DiffRoute("route", points=((2.0, 0.0), (2.0, 1.2), (6.0, 1.2), (6.0, 20.0))).ports


def test_u_turn_just_wide_enough_for_both_shields_accepted():
    assert DiffRoute("route", points=((2.0, 0.0), (2.0, 5.0), (4.04, 5.0), (4.04, 0.0))).ports


def test_path_region_is_flush_at_its_ends_and_square_at_its_bends():
    region = path_region([(0, 0), (0, 10000), (5000, 10000)], 400)
    assert region.count() == 1 and region.area() == 400 * 15000
    assert region.bbox() == db.Box(-200, 0, 5000, 10200)


def test_n_half_is_the_mirror_of_the_p_half():
    route = DiffRoute("route", points=BENT, axis=0.5)
    assert route.mirrored() == [(1000 - x, y) for x, y in route.points_nm()]
    layout = db.Layout()
    cell = route.draw(layout)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*tech.METAL3))).merged()
    box = cell.bbox()
    mirror = metal.transformed(db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0)))
    assert (metal ^ mirror).is_empty()


def test_shields_run_beside_both_halves_and_end_on_one_strap():
    route = DiffRoute("route", points=BENT)
    route_region, shield, vias = route.regions()
    assert route_region.count() == 2 and shield.count() == 4 and len(vias) == 4
    assert (shield & route_region.sized(299)).is_empty()
    assert not (shield & route_region.sized(300 + 400)).is_empty()


def test_loaded_route_netlist_ties_the_halves_to_the_loads():
    lines = LoadedRoute("loaded").spice().splitlines()
    assert "Xload P N BA BB VSS VDD resistor_pair_load" in lines
    assert "Xpair DA DB P N S VSS mos_pair_latch" in lines
    assert lines[-1] == ".ends loaded"
    assert sum(line.startswith(".subckt") for line in lines) == 3


# ROUTES CHECK ON DRAWN ROUTES

class LongerN(DiffRoute):
    """A DiffRoute whose N half ends 10 nm further than the mirror of its P half."""

    def mirrored(self):
        points = super().mirrored()
        (x, y), (before_x, before_y) = points[-1], points[-2]
        return points[:-1] + [(x, y + 10 if y > before_y else y - 10)]


def write(primitive, path):
    layout = db.Layout()
    layout.dbu = 0.001
    primitive.draw(layout)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def test_routes_check_passes_a_drawn_route_and_fails_a_longer_half(tmp_path):
    from gilvar import library
    from gilvar.checks import routes
    good = DiffRoute("route", points=BENT)
    report = routes.check(write(good, tmp_path / "good.gds"), library.route_statements(good))
    assert report.ok and report.statements[0].lengths_nm == {"P": 24000, "N": 24000}
    bad = LongerN("route", points=BENT)
    report = routes.check(write(bad, tmp_path / "bad.gds"), library.route_statements(good))
    assert not report.ok and report.statements[0].longer == "N"


def test_drawn_route_with_its_shield_450nm_short_of_an_end_fails(tmp_path):
    from gilvar import library
    from gilvar.checks import routes
    route = DiffRoute("route", points=((2.0, 0.0), (2.0, 2.1)), layer="Metal4")
    layout = db.Layout()
    layout.dbu = 0.001
    cell, shift = route.drawn(layout)
    outer = 2000 + 200 + 300                  # the P half's outer shield from here to 400 nm further out
    cut = db.Box(outer, 2100 - 450, outer + 400, 2200).moved(*shift)
    metal = layout.layer(*tech.METAL4)
    shortened = db.Region(cell.begin_shapes_rec(metal)) - db.Region(cut)
    layout.clear_layer(metal)
    cell.shapes(metal).insert(shortened)
    layout.write(str(tmp_path / "short.gds"))
    report = routes.check(tmp_path / "short.gds", library.route_statements(route), cell="route")
    assert not report.ok
    assert any("450.0 nm" in message for result in report.statements for message in result.messages)
