# MosPair set that the constructor accepted in a random draw, seed 20261232
primitive = "MosPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mospair_03"
w = 1.14
l = 0.47
ng = 6
units = 12
dummies = 4
pattern = "DDDDABAAAABBBABBDDDD/DDDDBBABBBAAAABADDDD"
model = "sg13_lv_pmos"
