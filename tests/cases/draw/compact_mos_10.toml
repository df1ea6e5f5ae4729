# MosMirror set that the constructor accepted in a random draw, seed 20261232
primitive = "MosMirror"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mos_10"
w = 1.14
l = 9.905
ng = 6
reference_units = 31
output_units = 4
dummies = 2
pattern = "DDODD/DDRDD/DDRDD/DDRDD/DDRDD/DDODD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDRDD/DDODD/DDRDD/DDRDD/DDRDD/DDRDD/DDODD"
model = "sg13_lv_pmos"
