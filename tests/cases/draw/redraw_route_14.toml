# DiffRoute set that the constructor accepted in a random draw, seed 20261230 (draw_route_14 of that draw)
# L: a 0.21 um gap beside a 0.55 um shield, which the kit wants 0.24 um from a line wider than 0.39 um (M2.e)
primitive = "DiffRoute"
seed = 20261230
expect = "refused"
refused = "gap"

[parameters]
name = "redraw_route_14"
points = [[4.985, 0.0], [4.985, 5.87], [9.265, 5.87]]
layer = "Metal2"
width = 0.24
gap = 0.21
shield_width = 0.55
strap = "end"
