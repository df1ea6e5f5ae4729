# TieRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
primitive = "TieRing"
seed = 20261226
causes = "H"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_tie_13"
inner = [14.98, -8.205, 27.02, -8.16]
width = 0.9
pitch = 0.545
net = "VSS"
