# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_01"
w = 19.9
l = 1.705
ng = 5
units = 16
dummies = 4
pattern = "DDDDBBBABBBBBAAAAAAADDDD/DDDDAAAAAAABBBBBABBBDDDD"
model = "sg13_lv_nmos"
sources = "bulk"
