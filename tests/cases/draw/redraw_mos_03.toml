# MosMirror set that the constructor accepted in a random draw, seed 20261227 (draw_mos_03 of that draw)
# H: the first mend of F drew the gate pad from its middle by half its width, which is off the 5 nm grid
# where the width is an odd multiple of 5 nm (found by the draw of seed 20261227 before it was mended)
causes = "H"
primitive = "MosMirror"
seed = 20261227
expect = "clean"

[parameters]
name = "redraw_mos_03"
w = 0.87
l = 0.325
ng = 3
reference_units = 6
output_units = 29
dummies = 0
pattern = "OOROROR/OOOOOOO/OOOOOOO/OOOOOOO/ROROROO"
model = "sg13_lv_pmos"
