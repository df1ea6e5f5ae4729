# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_01"
w = 4.53
l = 4.12
ng = 1
reference_units = 32
output_units = 26
dummies = 3
pattern = "DDDODDD/DDDODDD/DDDRDDD/DDDODDD/DDDODDD/DDDODDD/DDDODDD/DDDODDD/DDDRDDD/DDDODDD/DDDRDDD/DDDRDDD/DDDODDD/DDDRDDD/DDDRDDD/DDDODDD/DDDODDD/DDDODDD/DDDRDDD/DDDODDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDRDDD/DDDODDD/DDDRDDD/DDDODDD/DDDODDD/DDDODDD/DDDRDDD/DDDRDDD/DDDODDD/DDDRDDD/DDDRDDD/DDDODDD/DDDRDDD/DDDODDD/DDDODDD/DDDODDD/DDDODDD/DDDODDD/DDDRDDD/DDDODDD/DDDODDD"
model = "sg13_lv_pmos"
