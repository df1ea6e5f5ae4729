description = "Two N+ strips beside one tie strip, far edges at 12 and 18 um"
nplus = [[4.0, 0.0, 12.0, 8.0], [4.0, 20.0, 18.0, 28.0]]
ties = [[-2.0, 0.0, 0.0, 40.0]]

[expect]
ok = true
worst_um = 18.0
where_x_um = 18.0
