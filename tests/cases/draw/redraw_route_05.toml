# DiffRoute set that the constructor accepted in a random draw, seed 20261229 (draw_route_05 of that draw)
# K: a first segment shorter than the shield band's reach let the band around the bend wrap past the
# flush start, where the cut left slivers under the Metal4 minimum width (M4.a, V4.c1)
primitive = "DiffRoute"
seed = 20261229
expect = "refused"
refused = "points"

[parameters]
name = "redraw_route_05"
points = [[4.365, 0.0], [4.365, -1.185], [8.725, -1.185], [8.725, 1.445]]
layer = "Metal4"
width = 0.2
gap = 0.96
shield_width = 0.78
strap = "start"
