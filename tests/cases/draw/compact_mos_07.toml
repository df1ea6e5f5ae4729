# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_07"
w = 6.09
l = 5.3
ng = 1
reference_units = 10
output_units = 15
dummies = 4
pattern = "DDDDOOROORORRROOOOORRROROOROODDDD"
model = "sg13_lv_pmos"
