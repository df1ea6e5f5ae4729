# TieRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
primitive = "TieRing"
seed = 20261226
causes = "H"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_tie_17"
inner = [-3.74, -5.785, 5.97, -5.775]
width = 1.54
pitch = 3.62
net = "VSS"
