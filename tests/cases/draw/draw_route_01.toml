# DiffRoute set that the constructor accepted in the random draw of the third review (its seed is not recorded)
# L: a straight route 5 nm long, a sliver whose shield vias land on no metal (M2.d, V2.c1, M2.a); straight routes
# at the least width, gap and shield fail M2.d up to 0.715 um and pass from 0.72 um
primitive = "DiffRoute"
expect = "refused"
refused = "points"

[parameters]
name = "draw_route_01"
points = [[-18.105, -4.51], [-18.1, -4.51]]
axis = -18.83
layer = "Metal2"
width = 0.2
gap = 0.21
shield_width = 0.31
strap = "start"
