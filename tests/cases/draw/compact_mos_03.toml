# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_03"
w = 0.8
l = 8.625
ng = 4
reference_units = 31
output_units = 4
dummies = 2
pattern = "DDORRORRRRRRRRRRRRRRRRRRRRRRRRRRRORRODD"
model = "sg13_lv_nmos"
