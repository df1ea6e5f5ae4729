# MosMirror set that the constructor accepted in a random draw, seed 20261226
# E: fingers under 0.3 um: the gate bar placed from the widened Activ misses the fingers
primitive = "MosMirror"
seed = 20261226
causes = "E"
expect = "clean"

[parameters]
name = "draw_mos_17"
w = 0.68
l = 0.395
ng = 4
reference_units = 4
output_units = 22
dummies = 4
pattern = "DDDDROOOOOROOOOOODDDD/DDDDOOOOOOROOOOORDDDD"
model = "sg13_lv_pmos"
