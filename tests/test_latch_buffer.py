import klayout.db as db

from gilvar import mos
from gilvar.blocks.latch_buffer import LatchBuffer, sizes


def test_netlist_holds_every_device_inside_a_primitive():
    lines = LatchBuffer("latch_buffer").spice().splitlines()
    top = lines[lines.index(".subckt latch_buffer INP INN CLK OUTP OUTN VDD VSS") + 1:-1]
    assert all(line.split()[-1] in {"latch_tail_row", "mos_pair_latch", "latch_pair_nmos", "latch_pair_pmos",
                                    "latch_reset_row", "buffer_nmos_row", "buffer_pmos_row"} for line in top)
    assert "Xbuffer_p_n BIASP SB TNP AMPP SA SA HOLDP SB MIDP OUTP VSS buffer_nmos_row" in top
    assert "Xbuffer_n_n BIASN SA TNN AMPN SB SB HOLDN SA MIDN OUTN VSS buffer_nmos_row" in top


def test_routes_keep_off_the_axis_and_the_buffers_mirror_each_other():
    block = LatchBuffer("latch_buffer")
    rows, origins, (latch, left, right), (first, second) = block.layout_plan()
    assert 0 < first < second and second - first >= 2100
    def centres(devices, sign):
        return sorted((sign * (2 * device.x + mos.unit_width(device.subcircuit, *sizes(device))), device.y)
                      for device in devices)
    assert centres(left, -1) == centres(right, 1)
    assert all(device.x >= 6000 for device in right) and all(device.x < -first for device in left)
    layout = db.Layout()
    cell = block.draw(layout)
    assert cell.bbox().width() > 0
