# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_08"
w = 0.46
l = 0.535
ng = 2
units = 6
dummies = 4
pattern = "DDDDBABABADDDD/DDDDABABABDDDD"
model = "sg13_lv_pmos"
sources = "separate"
