# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_04"
w = 8.58
l = 1.1
ng = 6
units = 8
dummies = 0
pattern = "ABAA/BABB/BBAB/AABA"
model = "sg13_lv_pmos"
sources = "separate"
