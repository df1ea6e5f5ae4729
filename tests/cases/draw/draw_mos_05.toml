# MosMirror set that the constructor accepted in a random draw, seed 20261226
# G: rows with both IREF and IOUT tracks drawn taller than the others, so the drawn centroids differ
primitive = "MosMirror"
seed = 20261226
causes = "G"
expect = "clean"

[parameters]
name = "draw_mos_05"
w = 1.29
l = 1.12
ng = 3
reference_units = 26
output_units = 6
dummies = 3
pattern = "DDDRODDD/DDDRRDDD/DDDRRDDD/DDDORDDD/DDDRRDDD/DDDRRDDD/DDDRRDDD/DDDORDDD/DDDRODDD/DDDRRDDD/DDDRRDDD/DDDRRDDD/DDDRODDD/DDDRRDDD/DDDRRDDD/DDDORDDD"
model = "sg13_lv_pmos"
