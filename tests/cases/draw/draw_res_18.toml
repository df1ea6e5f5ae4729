# ResistorPair set that the constructor accepted in a random draw, seed 20261226
# B: a ResistorPair width that is an odd multiple of 5 nm, halved by the routing, put shapes off the 5 nm grid
primitive = "ResistorPair"
seed = 20261226
causes = "B"
expect = "clean"

[parameters]
name = "draw_res_18"
w = 2.965
l = 7.35
segments = 6
dummies = 1
dummy_net = "VDD"
pattern = "ABBABAABABBA"
