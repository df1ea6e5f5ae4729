# ResistorPair set that the constructor accepted in a random draw, seed 20261226
# B: a ResistorPair width that is an odd multiple of 5 nm, halved by the routing, put shapes off the 5 nm grid
primitive = "ResistorPair"
seed = 20261226
causes = "B"
expect = "clean"

[parameters]
name = "draw_res_02"
w = 4.905
l = 1.5
segments = 8
dummies = 0
dummy_net = "VSS"
pattern = "AAABBABBBBABBAAA"
