# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_05"
w = 15.33
l = 1.215
ng = 7
units = 12
dummies = 4
pattern = "DDDDBBABBADDDD/DDDDBBAAAADDDD/DDDDAAAABBDDDD/DDDDABBABBDDDD"
model = "sg13_lv_pmos"
sources = "bulk"
