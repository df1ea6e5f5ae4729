import klayout.db as db

from gilvar import library, tech
from gilvar.blocks.preamp import LOAD, PAIR, Preamp
from gilvar.checks import centroid, rings


def test_netlist_holds_every_device_inside_a_primitive():
    lines = Preamp("preamp").spice().splitlines()
    top = lines[lines.index(".subckt preamp INP INN OUTP OUTN IBIAS VDD VSS") + 1:-1]
    assert top == ["Xpair OUTN OUTP INP INN E VSS hbt_pair_n2",
                   "Xload OUTN OUTP VDD VDD VSS VDD preamp_load",
                   "Xtail E IBIAS FREF VSS preamp_tail_row",
                   "Xfeed OUTN FREF OUTP VDD preamp_feed_row"]


def test_feeds_draw_from_vdd_into_each_output_on_the_replica_reference():
    lines = Preamp("preamp").spice().splitlines()
    feeds = lines[lines.index(".subckt preamp_feed_row OUTN FREF OUTP VDD") + 1:]
    feeds = feeds[:feeds.index(".ends preamp_feed_row")]
    assert "Xfeed_a OUTN FREF VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2" in feeds
    assert "Xfeed_b OUTP FREF VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2" in feeds
    assert "Xfeed_reference FREF FREF VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2" in feeds
    tail = lines[lines.index(".subckt preamp_tail_row E IBIAS FREF VSS") + 1:]
    assert "Xreplica FREF IBIAS VSS VSS sg13_lv_nmos w=5u l=1u ng=1" in tail


def test_tail_and_pair_sit_on_the_axis_with_the_load_and_feeds_above():
    core = Preamp("preamp").core()
    boxes = {name: box for name, (box, _) in core.items()}
    for name in ("tail", "pair"):
        left, _, right, _ = boxes[name]
        assert abs(left + right) <= 20
    assert boxes["tail"][3] < boxes["pair"][1]
    assert boxes["pair"][3] < boxes["load"][1] and boxes["pair"][3] < boxes["feed"][1]
    assert boxes["load"][2] < boxes["feed"][0]
    # the band above the pair is no wider than the pair
    assert boxes["load"][0] >= boxes["pair"][0] and boxes["feed"][2] <= boxes["pair"][2]
    # the mirrored load brings its terminals down to the pair
    ports = core["load"][1]
    assert all(ports[port][2] < (boxes["load"][1] + boxes["load"][3]) / 2 for port in ("TA", "TB", "BA", "BB"))


def drawn(tmp_path):
    block = Preamp("preamp")
    layout = db.Layout()
    layout.dbu = 0.001
    cell, shift = block.drawn(layout)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(tmp_path / "preamp.gds"), options)
    return block, layout, cell, shift


def test_own_checks_find_the_pairs_and_rings_of_the_block(tmp_path):
    block, _, _, shift = drawn(tmp_path)
    gds = tmp_path / "preamp.gds"
    pairs = centroid.check(gds, library.centroid_statements(block, shift), cell="preamp")
    assert pairs.ok and len(pairs.statements) == 2
    guarded = rings.check(gds, library.ring_statements(block, shift), cell="preamp")
    assert guarded.ok


def test_a_moved_npn_unit_is_found(tmp_path):
    block, layout, cell, shift = drawn(tmp_path)
    pair = next(instance for instance in cell.each_inst() if instance.cell.name == PAIR.name)
    units = [instance for instance in pair.cell.each_inst() if instance.cell.name.startswith("npn13G2")]
    assert len(units) == 4
    units[0].transform(db.Trans(10, 0))
    layout.write(str(tmp_path / "moved.gds"))
    report = centroid.check(tmp_path / "moved.gds", library.centroid_statements(block, shift), cell="preamp")
    assert not report.ok


def test_load_centroid_in_the_block(tmp_path):
    block, layout, cell, shift = drawn(tmp_path)
    report = centroid.check(tmp_path / "preamp.gds", [block.load_statement(shift)], cell="preamp")
    assert report.ok and report.statements[0].rows == ["DABBAD"]

    # the second A segment moved by 10 nm
    load = next(instance for instance in cell.each_inst() if instance.cell.name == LOAD.name)
    segments = sorted((instance for instance in load.cell.each_inst() if instance.cell.name.startswith("rppd")),
                      key=lambda instance: instance.trans.disp.x)
    assert len(segments) == 6
    segments[4].transform(db.Trans(10, 0))
    layout.write(str(tmp_path / "moved.gds"))
    report = centroid.check(tmp_path / "moved.gds", [block.load_statement(shift)], cell="preamp")
    assert not report.ok and report.worst_nm == 5.0
