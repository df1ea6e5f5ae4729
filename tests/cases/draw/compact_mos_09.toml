# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_09"
w = 1.08
l = 9.63
ng = 6
reference_units = 2
output_units = 21
dummies = 1
pattern = "DRD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DRD"
model = "sg13_lv_nmos"
