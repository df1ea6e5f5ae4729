import klayout.db as db

from gilvar import library, mos, tech
from gilvar.blocks.latch_buffer import BUFFER_CLEARANCE, END_CLEARANCE, ROUTE_SPACE, ROUTE_WIDTH, LatchBuffer
from gilvar.checks import centroid, routes


def test_netlist_holds_every_device_inside_a_primitive():
    lines = LatchBuffer("latch_buffer").spice().splitlines()
    top = lines[lines.index(".subckt latch_buffer INP INN CLK OUTP OUTN VDD VSS") + 1:-1]
    assert all(line.split()[-1] in {"latch_tail_row", "mos_pair_latch", "latch_pair_nmos", "latch_pair_pmos",
                                    "latch_reset_row", "buffer_nmos_row", "buffer_pmos_row"} for line in top)
    assert "Xbuffer_p_n AMPP SA TNP SA HOLDP SB BIASP SB MIDP OUTP VSS buffer_nmos_row" in top
    assert "Xbuffer_n_n AMPN SB TNN SB HOLDN SA BIASN SA MIDN OUTN VSS buffer_nmos_row" in top


def test_routes_keep_off_the_axis_and_the_buffers_mirror_each_other():
    block = LatchBuffer("latch_buffer")
    rows, origins, (latch, left, right), (first, second) = block.layout_plan()
    assert 0 < first < second and second - first >= 2100
    def centres(devices, sign):
        return sorted((sign * (2 * device.x + mos.device_width(device)), device.y)
                      for device in devices)
    assert centres(left, -1) == centres(right, 1)
    assert all(one.mirror != other.mirror for one, other in zip(sorted(left, key=lambda device: (device.y, -device.x)),
                                                                 sorted(right, key=lambda device: (device.y, device.x))))
    assert all(device.x >= BUFFER_CLEARANCE + mos.TIE_OVERHANG for device in right)
    gates = [device.x + mos.device_width(device) // 2 for device in right if device.y == origins[5]]
    assert all(abs(gate - x) >= END_CLEARANCE for gate in gates for x in (first, second))
    layout = db.Layout()
    cell = block.draw(layout)
    assert cell.bbox().width() > 0


def drawn(tmp_path):
    block = LatchBuffer("latch_buffer")
    layout = db.Layout()
    layout.dbu = 0.001
    cell, shift = block.drawn(layout)
    layout.write(str(tmp_path / "latch_buffer.gds"))
    return block, layout, cell, shift


def test_own_checks_find_the_pairs_and_routes_of_the_block(tmp_path):
    block, _, _, shift = drawn(tmp_path)
    gds = tmp_path / "latch_buffer.gds"
    pairs = centroid.check(gds, library.centroid_statements(block, shift), cell="latch_buffer")
    assert pairs.ok and len(pairs.statements) == 3
    mirrored = routes.check(gds, library.route_statements(block, shift), cell="latch_buffer")
    assert mirrored.ok and len(mirrored.statements) == 2


def test_a_moved_latch_unit_is_found(tmp_path):
    block, layout, cell, shift = drawn(tmp_path)
    rows, origins, (latch, _, _), _ = block.layout_plan()
    unit = next(device for device in latch if device.name == "A1" and device.y == origins[4])
    place = (unit.x + shift[0], unit.y + shift[1])
    moved = [instance for instance in cell.each_inst() if (instance.trans.disp.x, instance.trans.disp.y) == place]
    assert len(moved) == 1
    moved[0].transform(db.Trans(200, 0))
    layout.write(str(tmp_path / "moved.gds"))
    report = centroid.check(tmp_path / "moved.gds", library.centroid_statements(block, shift), cell="latch_buffer")
    assert not report.ok


def test_a_longer_route_half_is_found(tmp_path):
    block, layout, cell, shift = drawn(tmp_path)
    _, _, _, (first, _) = block.layout_plan()
    start, end = block.core()[1]["routes"]
    cell.shapes(layout.layer(*tech.METAL4)).insert(db.Box(first - 200 + shift[0], end - 600 + shift[1],
                                                           first + 200 + shift[0], end + shift[1]))
    layout.write(str(tmp_path / "longer.gds"))
    report = routes.check(tmp_path / "longer.gds", library.route_statements(block, shift), cell="latch_buffer")
    assert not report.ok


def test_a_shield_short_of_the_route_end_is_found(tmp_path):
    block, layout, cell, shift = drawn(tmp_path)
    _, _, _, (first, _) = block.layout_plan()
    start, end = block.core()[1]["routes"]
    outer = first + ROUTE_WIDTH // 2 + ROUTE_SPACE
    inward = 1 if start > end else -1
    cut = db.Box(outer, end - 100 * inward, outer + 400, end + 450 * inward).moved(*shift)
    shortened = db.Region(cell.begin_shapes_rec(layout.layer(*tech.METAL4))) - db.Region(cut)
    layout.clear_layer(layout.layer(*tech.METAL4))
    cell.shapes(layout.layer(*tech.METAL4)).insert(shortened)
    layout.write(str(tmp_path / "short.gds"))
    report = routes.check(tmp_path / "short.gds", library.route_statements(block, shift), cell="latch_buffer")
    assert not report.ok
    assert any("450.0 nm" in message for result in report.statements for message in result.messages)
