# MosPair set that the constructor accepted in a random draw, seed 20261232
primitive = "MosPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mospair_10"
w = 0.57
l = 1.375
ng = 3
units = 4
dummies = 2
pattern = "DDAADD/DDBBDD/DDBBDD/DDAADD"
model = "sg13_lv_pmos"
