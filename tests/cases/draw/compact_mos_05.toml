# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_05"
w = 0.21
l = 9.495
ng = 1
reference_units = 32
output_units = 22
dummies = 2
pattern = "DDRROORORRODD/DDRORORRRORDD/DDOROROORRRDD/DDRRROORORODD/DDRORRRORORDD/DDORROROORRDD"
model = "sg13_lv_pmos"
