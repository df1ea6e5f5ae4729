# MosMirror set that the constructor accepted in a random draw, seed 20261226
# G: rows with both IREF and IOUT tracks drawn taller than the others, so the drawn centroids differ
primitive = "MosMirror"
seed = 20261226
causes = "G"
expect = "clean"

[parameters]
name = "draw_mos_01"
w = 15.36
l = 0.41
ng = 8
reference_units = 31
output_units = 14
dummies = 0
pattern = "RRR/RRO/ORR/ROO/ROO/RRR/ORR/RRR/RRO/RRR/OOR/OOR/RRO/ORR/RRR"
model = "sg13_lv_pmos"
