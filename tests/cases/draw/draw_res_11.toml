# ResistorPair set that the constructor accepted in a random draw, seed 20261226
# B: a ResistorPair width that is an odd multiple of 5 nm, halved by the routing, put shapes off the 5 nm grid
primitive = "ResistorPair"
seed = 20261226
causes = "B"
expect = "clean"

[parameters]
name = "draw_res_11"
w = 0.815
l = 10.99
segments = 8
dummies = 2
dummy_net = "VDD"
pattern = "ABBBABAAAABABBBA"
