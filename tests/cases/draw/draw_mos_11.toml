# MosMirror set that the constructor accepted in a random draw, seed 20261226
# E: fingers under 0.3 um: the gate bar placed from the widened Activ misses the fingers
primitive = "MosMirror"
seed = 20261226
causes = "E"
expect = "clean"

[parameters]
name = "draw_mos_11"
w = 2.0
l = 7.345
ng = 8
reference_units = 4
output_units = 1
dummies = 2
pattern = "DDRDD/DDRDD/DDODD/DDRDD/DDRDD"
model = "sg13_lv_pmos"
