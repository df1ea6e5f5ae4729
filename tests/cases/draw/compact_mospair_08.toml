# MosPair set that the constructor accepted in a random draw, seed 20261232
primitive = "MosPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mospair_08"
w = 12.6
l = 0.75
ng = 5
units = 12
dummies = 1
pattern = "DBBABABBABAAAAAABABBABABBD"
model = "sg13_lv_pmos"
