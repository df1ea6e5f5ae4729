# TieRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
primitive = "TieRing"
seed = 20261226
causes = "H"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_tie_18"
inner = [-9.9, 4.645, 28.315, 4.665]
width = 1.905
pitch = 2.22
net = "VSS"
