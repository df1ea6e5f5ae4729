# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_03"
w = 1.44
l = 1.395
ng = 8
units = 16
dummies = 4
pattern = "DDDDBBBABABBABAAAABADDDD/DDDDABAAAABABBABABBBDDDD"
model = "sg13_lv_pmos"
sources = "separate"
