# MosPair set that the constructor accepted in a random draw, seed 20261232
primitive = "MosPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mospair_04"
w = 2.16
l = 0.985
ng = 8
units = 6
dummies = 3
pattern = "DDDABABBAABBABADDD"
model = "sg13_lv_pmos"
