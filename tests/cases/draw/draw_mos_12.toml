# MosMirror set that the constructor accepted in a random draw, seed 20261226
# E: fingers under 0.3 um: the gate bar placed from the widened Activ misses the fingers
primitive = "MosMirror"
seed = 20261226
causes = "E"
expect = "clean"

[parameters]
name = "draw_mos_12"
w = 0.84
l = 1.66
ng = 3
reference_units = 12
output_units = 4
dummies = 1
pattern = "DRD/DRD/DOD/DRD/DRD/DRD/DOD/DRD/DRD/DOD/DRD/DRD/DRD/DOD/DRD/DRD"
model = "sg13_lv_pmos"
