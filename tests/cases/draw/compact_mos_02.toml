# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_02"
w = 0.9
l = 5.23
ng = 3
reference_units = 12
output_units = 28
dummies = 2
pattern = "DDORORRRROOODD/DDROOOOOOOOODD/DDOOOOOOOOORDD/DDOOORRRRORODD"
model = "sg13_lv_nmos"
