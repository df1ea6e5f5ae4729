# IsolationRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
primitive = "IsolationRing"
seed = 20261226
causes = "H"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_iso_02"
inner = [-11.745, 4.67, 12.025, 4.71]
width = 2.145
pitch = 4.6
net = "VDD"
