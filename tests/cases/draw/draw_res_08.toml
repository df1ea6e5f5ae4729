# ResistorPair set that the constructor accepted in a random draw, seed 20261226
# B: a ResistorPair width that is an odd multiple of 5 nm, halved by the routing, put shapes off the 5 nm grid
# C: with VSS dummies the tie's Metal1 riser sat at the row centre, 100 nm from two head stubs (M1.b, M1.e)
primitive = "ResistorPair"
seed = 20261226
causes = "BC"
expect = "clean"

[parameters]
name = "draw_res_08"
w = 2.065
l = 2.19
segments = 2
dummies = 2
dummy_net = "VSS"
pattern = "ABBA"
