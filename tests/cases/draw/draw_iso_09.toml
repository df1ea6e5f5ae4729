# IsolationRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
primitive = "IsolationRing"
seed = 20261226
causes = "H"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_iso_09"
inner = [-15.5, 16.45, -15.475, 53.91]
width = 2.045
pitch = 1.345
net = "VDD"
