description = "One Activ strip, its first 2 um under pSD as a butted tie and the rest N+"
activ = [[0.0, 0.0, 20.0, 5.0]]
psd = [[-0.2, -0.2, 2.0, 5.2]]

[expect]
ok = true
worst_um = 18.0
where_x_um = 20.0
