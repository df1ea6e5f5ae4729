# MosMirror set that the constructor accepted in a random draw, seed 20261226
# D: the row's substrate tie stub at the row centre lands on a drain stub
primitive = "MosMirror"
seed = 20261226
causes = "D"
expect = "clean"

[parameters]
name = "draw_mos_19"
w = 9.6
l = 0.78
ng = 6
reference_units = 9
output_units = 8
dummies = 4
pattern = "DDDDRDDDD/DDDDRDDDD/DDDDODDDD/DDDDODDDD/DDDDRDDDD/DDDDODDDD/DDDDODDDD/DDDDRDDDD/DDDDRDDDD/DDDDRDDDD/DDDDODDDD/DDDDODDDD/DDDDRDDDD/DDDDODDDD/DDDDODDDD/DDDDRDDDD/DDDDRDDDD"
model = "sg13_lv_nmos"
