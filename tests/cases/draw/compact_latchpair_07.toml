# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_07"
w = 1.2
l = 0.15
ng = 5
units = 10
dummies = 2
pattern = "DDAAABAABBBBDD/DDBBBBAABAAADD"
model = "sg13_lv_pmos"
sources = "separate"
