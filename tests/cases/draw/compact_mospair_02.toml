# MosPair set that the constructor accepted in a random draw, seed 20261232
primitive = "MosPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mospair_02"
w = 1.68
l = 1.21
ng = 7
units = 12
dummies = 4
pattern = "DDDDBBBBABABAAAAAAAABABABBBBDDDD"
model = "sg13_lv_nmos"
