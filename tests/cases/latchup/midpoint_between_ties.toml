description = "N+ strip between two tie strips 30 um apart, farthest along its midline and at none of its corners"
nplus = [[4.0, 0.0, 26.0, 10.0]]
ties = [[-2.0, 0.0, 0.0, 10.0], [30.0, 0.0, 32.0, 10.0]]

[expect]
ok = true
worst_um = 15.0
where_x_um = 15.0
