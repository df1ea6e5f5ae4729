import klayout.db as db
import pytest

from gilvar import library, tech
from gilvar.blocks.comparator import LATCH, PREAMP, Comparator
from gilvar.blocks.preamp import Preamp
from gilvar.checks import centroid, rings, routes


def test_netlist_joins_the_preamplifier_to_the_latch_on_p_and_n():
    lines = Comparator("comparator").spice().splitlines()
    top = lines[lines.index(".subckt comparator INP INN CLK IBIAS OUTP OUTN VDD VSS") + 1:-1]
    assert top == ["Xpreamp INP INN P N IBIAS VDD VSS comparator_preamp",
                   "Xlatch P N CLK OUTP OUTN VDD VSS latch_buffer"]
    # both stages' subcircuits are written once, from the same objects as the layout
    assert lines.count(".subckt latch_buffer INP INN CLK OUTP OUTN VDD VSS") == 1
    assert lines.count(".subckt comparator_preamp INP INN OUTP OUTN IBIAS VDD VSS") == 1


def test_exits_are_refused_unless_true_or_false():
    with pytest.raises(ValueError, match="exits = 'yes'"):
        Preamp("preamp", exits="yes")
    with pytest.raises(ValueError, match="exits = 1"):
        Preamp("preamp", exits=1)


def test_latch_stands_turned_over_the_preamplifier_on_its_axis():
    block = Comparator("comparator")
    _, placed = block.plan()
    ports, cell, trans, _ = placed["preamp"]
    latch_ports, latch_cell, latch_trans, latch_shift = placed["latch"]
    assert latch_trans.is_mirror()
    assert latch_cell.bbox().transformed(latch_trans).bottom > cell.bbox().top
    # the latch's own axis lies on the axis between the preamplifier's exits
    assert (latch_trans * db.Point(latch_shift[0], 0)).x == block.axis()
    assert ports["OUTP"][1] - block.axis() == block.axis() - ports["OUTN"][1]
    route = block.route_primitive()
    assert route.axis * 1000 == block.axis() and route.layer == "Metal4"


def drawn(tmp_path):
    block = Comparator("comparator")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = tech.TECHNOLOGY
    cell, shift = block.drawn(layout)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(tmp_path / "comparator.gds"), options)
    return block, layout, cell, shift


def test_own_checks_find_every_pair_ring_and_the_route(tmp_path):
    block, _, _, shift = drawn(tmp_path)
    gds = tmp_path / "comparator.gds"
    pairs = centroid.check(gds, library.centroid_statements(block, shift), cell="comparator")
    assert pairs.ok and len(pairs.statements) == 5
    guarded = rings.check(gds, library.ring_statements(block, shift), cell="comparator")
    assert guarded.ok and len(guarded.rings) == 3
    routed = routes.check(gds, library.route_statements(block, shift), cell="comparator")
    assert routed.ok


def test_a_route_half_one_step_longer_is_found(tmp_path):
    block, layout, cell, shift = drawn(tmp_path)
    (x, _), (_, y_end) = block.route_primitive().points_nm()
    # lengthen the P half by 10 nm at its end
    metal = layout.layer(*tech.METAL4)
    cell.shapes(metal).insert(db.Box(x - 200 + shift[0], y_end + shift[1], x + 200 + shift[0], y_end + 10 + shift[1]))
    layout.write(str(tmp_path / "longer.gds"))
    report = routes.check(tmp_path / "longer.gds", library.route_statements(block, shift), cell="comparator")
    assert not report.ok
