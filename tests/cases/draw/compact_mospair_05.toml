# MosPair set that the constructor accepted in a random draw, seed 20261232
primitive = "MosPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_mospair_05"
w = 34.44
l = 1.14
ng = 7
units = 10
dummies = 2
pattern = "DDBABBBBAAAAAAAABBBBABDD"
model = "sg13_lv_pmos"
