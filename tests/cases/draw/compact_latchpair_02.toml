# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_02"
w = 26.88
l = 0.275
ng = 7
units = 2
dummies = 2
pattern = "DDBDD/DDADD/DDADD/DDBDD"
model = "sg13_lv_pmos"
sources = "separate"
