# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_08"
w = 1.2
l = 0.16
ng = 4
reference_units = 23
output_units = 16
dummies = 1
pattern = "DOORD/DORRD/DRRRD/DORRD/DRRRD/DOOOD/DOROD/DOOOD/DRRRD/DRROD/DRRRD/DRROD/DROOD"
model = "sg13_lv_nmos"
