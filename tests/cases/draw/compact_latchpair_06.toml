# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_06"
w = 27.16
l = 1.915
ng = 7
units = 12
dummies = 3
pattern = "DDDAABBAADDD/DDDBBBABADDD/DDDABABBBDDD/DDDAABBAADDD"
model = "sg13_lv_nmos"
sources = "bulk"
