description = "N+ strip whose far edge is exactly 20 um from the edge of a tie strip"
nplus = [[5.0, 0.0, 20.0, 10.0]]
ties = [[-2.0, 0.0, 0.0, 10.0]]

[expect]
ok = true
worst_um = 20.0
where_x_um = 20.0
