# IsolationRing set that the constructor accepted in a random draw, seed 20261226
# H: an inner box side under 0.21 um: Act.b or Act.e, and an empty guarded box in the rings check
# J: a contact pitch near 0.34 um gave contacts closer than Cnt.b, spaced at side / ceil(side / (pitch - 5 nm))
primitive = "IsolationRing"
seed = 20261226
causes = "HJ"
expect = "refused"
refused = "inner"

[parameters]
name = "draw_iso_13"
inner = [-12.945, 1.245, -12.935, 1.255]
width = 1.625
pitch = 0.38
net = "VDD"
