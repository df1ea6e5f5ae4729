# IsolationRing set that the constructor accepted in a random draw, seed 20261226
# J: a contact pitch near 0.34 um gave contacts closer than Cnt.b, spaced at side / ceil(side / (pitch - 5 nm))
primitive = "IsolationRing"
seed = 20261226
causes = "J"
expect = "clean"

[parameters]
name = "draw_iso_08"
inner = [9.985, -9.94, 33.59, 9.35]
width = 1.805
pitch = 0.345
net = "VDD"
