# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_06"
w = 1.26
l = 4.3
ng = 6
reference_units = 22
output_units = 31
dummies = 1
pattern = "DOD/DOD/DRD/DRD/DOD/DOD/DOD/DOD/DRD/DRD/DRD/DRD/DOD/DOD/DRD/DRD/DOD/DRD/DRD/DOD/DOD/DOD/DRD/DOD/DOD/DOD/DOD/DOD/DOD/DOD/DRD/DOD/DOD/DOD/DRD/DRD/DOD/DRD/DRD/DOD/DOD/DRD/DRD/DRD/DRD/DOD/DOD/DOD/DOD/DRD/DRD/DOD/DOD"
model = "sg13_lv_nmos"
