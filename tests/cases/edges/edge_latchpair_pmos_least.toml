# LatchPair at the least width, the latch's 0.2 um length, no dummies
primitive = "LatchPair"
expect = "clean"

[parameters]
name = "edge_latchpair_pmos_least"
w = 0.15
l = 0.2
ng = 1
units = 2
dummies = 0
pattern = "ABBA"
model = "sg13_lv_pmos"
sources = "bulk"
