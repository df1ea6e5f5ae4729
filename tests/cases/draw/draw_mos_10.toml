# MosMirror set that the constructor accepted in a random draw, seed 20261226
# D: the row's substrate tie stub at the row centre lands on a drain stub
primitive = "MosMirror"
seed = 20261226
causes = "D"
expect = "clean"

[parameters]
name = "draw_mos_10"
w = 6.75
l = 0.19
ng = 5
reference_units = 2
output_units = 15
dummies = 0
pattern = "O/O/O/R/O/O/O/O/O/O/O/O/O/R/O/O/O"
model = "sg13_lv_nmos"
