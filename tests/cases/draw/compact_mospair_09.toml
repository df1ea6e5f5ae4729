# MosPair set that the constructor accepted in a random draw, seed 20261232
primitive = "MosPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mospair_09"
w = 6.6
l = 1.125
ng = 5
units = 16
dummies = 3
pattern = "DDDBBBABBBBBAAAAAAAAAAAAAABBBBBABBBDDD"
model = "sg13_lv_nmos"
