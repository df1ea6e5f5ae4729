description = "N+ square inside four tie strips, farthest at its centre"
nplus = [[0.0, 0.0, 30.0, 30.0]]
ties = [[-3.0, 0.0, -1.0, 30.0], [31.0, 0.0, 33.0, 30.0], [0.0, -3.0, 30.0, -1.0], [0.0, 31.0, 30.0, 33.0]]

[expect]
ok = true
worst_um = 16.0
where_um = [15.0, 15.0]
