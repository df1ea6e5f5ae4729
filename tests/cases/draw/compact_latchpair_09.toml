# LatchPair set that the constructor accepted in a random draw, seed 20261232
primitive = "LatchPair"
seed = 20261232
expect = "clean"

[parameters]
name = "compact_latchpair_09"
w = 3.98
l = 0.77
ng = 2
units = 16
dummies = 1
pattern = "DBBABBBBABBAAAAAAD/DAAAAAABBABBBBABBD"
model = "sg13_lv_nmos"
sources = "separate"
