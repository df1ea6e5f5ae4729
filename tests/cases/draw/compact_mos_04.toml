# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_04"
w = 57.06
l = 2.91
ng = 6
reference_units = 32
output_units = 31
dummies = 4
pattern = "DDDDOOODDDD/DDDDORRDDDD/DDDDORRDDDD/DDDDOORDDDD/DDDDORODDDD/DDDDORODDDD/DDDDRRRDDDD/DDDDORODDDD/DDDDORODDDD/DDDDRRRDDDD/DDDDRORDDDD/DDDDRRRDDDD/DDDDORODDDD/DDDDORODDDD/DDDDRRRDDDD/DDDDORODDDD/DDDDORODDDD/DDDDROODDDD/DDDDRRODDDD/DDDDRRODDDD/DDDDOOODDDD"
model = "sg13_lv_pmos"
