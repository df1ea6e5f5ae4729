# TieRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
primitive = "TieRing"
seed = 20261226
causes = "H"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_tie_01"
inner = [-14.75, 19.68, -14.74, 21.035]
width = 0.68
pitch = 0.735
net = "VSS"
