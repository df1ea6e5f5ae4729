# ResistorPair set that the constructor accepted in a random draw, seed 20261226
# C: with VSS dummies the tie's Metal1 riser sat at the row centre, 100 nm from two head stubs (M1.b, M1.e)
primitive = "ResistorPair"
seed = 20261226
causes = "C"
expect = "clean"

[parameters]
name = "draw_res_03"
w = 2.07
l = 1.235
segments = 2
dummies = 1
dummy_net = "VSS"
pattern = "BAAB"
