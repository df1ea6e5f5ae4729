# MosMirror set that the constructor accepted in a random draw, seed 20261226
# D: the row's substrate tie stub at the row centre lands on a drain stub
# F: one finger and a short gate give a 300 x 260 nm gate pad, under the Metal1 minimum area
primitive = "MosMirror"
seed = 20261226
causes = "DF"
expect = "clean"

[parameters]
name = "draw_mos_14"
w = 1.59
l = 0.165
ng = 1
reference_units = 27
output_units = 6
dummies = 1
pattern = "DRROORRRRRRRRRRRRRRORRRORROORRRRRRD"
model = "sg13_lv_nmos"
