description = "N+ strip whose far edge is 19.995 um from the edge of a tie strip"
nplus = [[5.0, 0.0, 19.995, 10.0]]
ties = [[-2.0, 0.0, 0.0, 10.0]]

[expect]
ok = true
worst_um = 19.995
where_x_um = 19.995
