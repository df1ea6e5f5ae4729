import klayout.db as db

from gilvar import library, mos, tech
import pytest

from gilvar.blocks.latch_buffer import BUFFER_NMOS, PAIRS, LatchBuffer, buffer_nets, facing
from gilvar.checks import centroid, routes


def test_netlist_holds_every_device_inside_a_primitive():
    lines = LatchBuffer("latch_buffer").spice().splitlines()
    top = lines[lines.index(".subckt latch_buffer INP INN CLK OUTP OUTN VDD VSS") + 1:-1]
    assert all(line.split()[-1] in {"latch_tail_row", "mos_pair_latch", "latch_pair_nmos", "latch_pair_pmos",
                                    "latch_reset_row", "buffer_nmos_row", "buffer_pmos_row"} for line in top)
    assert BUFFER_NMOS.ports == ("OUT", "INMINUS", "TN", "RA", "HOLD", "RB", "CLEAR", "BIAS", "INPLUS", "VSS")
    assert "Xbuffer_p_n OUTP SA TNP SA HOLDP SB CLEARP BIASP SB VSS buffer_nmos_row" in top
    assert "Xbuffer_n_n OUTN SB TNN SB HOLDN SA CLEARN BIASN SA VSS buffer_nmos_row" in top


def test_latch_has_no_reset_of_its_inner_nodes_and_each_amplifier_drives_its_output():
    lines = LatchBuffer("latch_buffer").spice().splitlines()
    reset = lines[lines.index(".subckt latch_reset_row SA CLK SB VDD") + 1:lines.index(".ends latch_reset_row")]
    assert sorted(line.split()[1] for line in reset if not line.split()[0].startswith("Xdummy")) == ["SA", "SB"]
    assert buffer_nets("P")["OUT"] == "OUTP" and buffer_nets("N")["OUT"] == "OUTN"


def test_outn_buffer_is_the_mirror_image_of_outps():
    devices = LatchBuffer("latch_buffer").devices()
    named = {(device.name, device.y): device for device in devices}
    right = [device for device in devices if device.name.endswith("_p")]
    assert len(right) == 18 and len(named) == len(devices)
    for device in right:
        stem = device.name[:-2]
        image = named[stem.replace("reset_sb", "reset_sa").replace("tail_right", "tail_left") + "_n", device.y]
        assert (image.x, image.y) == (-(device.x + mos.device_width(device)), device.y)
        assert image.mirror != device.mirror


def test_the_latch_rows_and_the_paired_tracks_are_mirror_images():
    devices = LatchBuffer("latch_buffer").devices()
    for device in devices:
        assert any((other.x, other.y) == (-(device.x + mos.device_width(device)), device.y)
                   and mos.sizes(other) == mos.sizes(device) for other in devices)
    tracks = LatchBuffer("latch_buffer").core()[1]
    for one, other in PAIRS:
        assert sorted((-end, -start) for start, _, end in tracks[one]) == sorted((start, end) for start, _, end in tracks[other])


def facing_nets(devices):
    """Pairs of nets on the columns that face each other where two units of a row stand side by side."""
    found = set()
    rows = {}
    for device in devices:
        rows.setdefault(device.y, []).append(device)
    for row in rows.values():
        row.sort(key=lambda device: device.x)
        for left, right in zip(row, row[1:]):
            found.add((mos.column_nets(left.nets, mos.sizes(left)[2], left.mirror)[-1],
                       mos.column_nets(right.nets, mos.sizes(right)[2], right.mirror)[0]))
    return found


def test_no_latch_node_faces_the_other_sides_inner_node():
    found = facing_nets(LatchBuffer("latch_buffer").devices())
    assert ("SA", "SB") in found and ("SB", "SA") in found and ("PB", "PB") in found
    for pair in (("SA", "PB"), ("PB", "SA"), ("SB", "PA"), ("PA", "SB")):
        assert pair not in found


def unit(name, x, mirror=False, ng=1):
    side = "A" if name[0] == "A" else "B"
    return mos.unit_device(name, "sg13_lv_nmos", mos.UnitNets(f"S{side}", "G", f"P{side}", "VSS"), 1.5 * ng, 0.13, ng,
                           x=x, mirror=mirror)


@pytest.mark.parametrize("first, second, turned", [(False, False, True), (True, True, True), (False, True, False),
                                                   (True, False, False)])
def test_facing_turns_the_next_unit_of_the_other_side_in_both_orders(first, second, turned):
    for names in (("A1", "B1"), ("B1", "A1")):
        left, right = facing([unit(names[1], 2000, second), unit(names[0], 0, first)])
        assert (left.name, left.mirror) == (names[0], first)
        assert right.mirror == (second != turned)
        kinds = [mos.column_nets(device.nets, 1, device.mirror) for device in (left, right)]
        assert (kinds[0][-1][0], kinds[1][0][0]) in (("S", "S"), ("P", "P"))


def test_facing_leaves_even_fingers_dummies_and_one_sides_neighbours_alone():
    row = [unit("A1", 0), unit("B1", 2000, ng=2), unit("D1", 4000), unit("B2", 6000), unit("B3", 8000)]
    assert [device.mirror for device in facing(row)] == [False] * 5


def drawn(tmp_path):
    block = LatchBuffer("latch_buffer")
    layout = db.Layout()
    layout.dbu = 0.001
    cell, shift = block.drawn(layout)
    layout.write(str(tmp_path / "latch_buffer.gds"))
    return block, layout, cell, shift


def test_own_checks_find_the_pairs_of_the_block_and_no_route(tmp_path):
    block, _, _, shift = drawn(tmp_path)
    gds = tmp_path / "latch_buffer.gds"
    pairs = centroid.check(gds, library.centroid_statements(block, shift), cell="latch_buffer")
    assert pairs.ok and len(pairs.statements) == 3
    assert library.route_statements(block, shift) == []


def test_a_moved_latch_unit_is_found(tmp_path):
    block, layout, cell, shift = drawn(tmp_path)
    models, origins, devices = block.layout_plan()
    unit = next(device for device in devices if device.name == "A1" and device.y == origins[1])
    place = (unit.x + shift[0], unit.y + shift[1])
    moved = [instance for instance in cell.each_inst() if (instance.trans.disp.x, instance.trans.disp.y) == place]
    assert len(moved) == 1
    moved[0].transform(db.Trans(5, 0))
    layout.write(str(tmp_path / "moved.gds"))
    report = centroid.check(tmp_path / "moved.gds", library.centroid_statements(block, shift), cell="latch_buffer")
    assert not report.ok
