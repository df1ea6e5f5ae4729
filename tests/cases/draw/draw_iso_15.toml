# IsolationRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
primitive = "IsolationRing"
seed = 20261226
causes = "H"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_iso_15"
inner = [-1.585, 8.435, -1.5, 44.145]
width = 2.85
pitch = 3.11
net = "VDD"
