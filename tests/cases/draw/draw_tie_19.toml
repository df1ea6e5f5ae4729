# TieRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
primitive = "TieRing"
seed = 20261226
causes = "H"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_tie_19"
inner = [-13.345, 11.155, -13.29, 32.39]
width = 2.185
pitch = 0.435
net = "VSS"
