# IsolationRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
primitive = "IsolationRing"
seed = 20261226
causes = "H"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_iso_04"
inner = [15.16, 12.405, 15.175, 51.925]
width = 4.34
pitch = 4.01
net = "VDD"
