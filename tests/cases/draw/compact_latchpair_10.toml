# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_10"
w = 1.44
l = 0.34
ng = 6
units = 12
dummies = 1
pattern = "DABAAAAABBBBBD/DBBBBBAAAAABAD"
model = "sg13_lv_pmos"
sources = "bulk"
