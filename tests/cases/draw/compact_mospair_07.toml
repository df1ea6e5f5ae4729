# MosPair set that the constructor accepted in a random draw, seed 20261232
primitive = "MosPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mospair_07"
w = 8.0
l = 0.665
ng = 5
units = 10
dummies = 3
pattern = "DDDBAAABAABBBDDD/DDDBBBAABAAABDDD"
model = "sg13_lv_nmos"
