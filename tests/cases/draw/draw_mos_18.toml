# MosMirror set that the constructor accepted in a random draw, seed 20261226
# G: rows with both IREF and IOUT tracks drawn taller than the others, so the drawn centroids differ
primitive = "MosMirror"
seed = 20261226
causes = "G"
expect = "clean"

[parameters]
name = "draw_mos_18"
w = 6.24
l = 0.17
ng = 8
reference_units = 2
output_units = 10
dummies = 2
pattern = "DDOODD/DDORDD/DDOODD/DDOODD/DDRODD/DDOODD"
model = "sg13_lv_pmos"
