description = "N+ box beyond the corner of a tie, its far corner 13 um right and 11 um up from the tie corner"
nplus = [[3.0, 4.0, 15.0, 13.0]]
ties = [[0.0, 0.0, 2.0, 2.0]]

[expect]
ok = true
worst_um = 17.029386365926403  # sqrt(13^2 + 11^2)
where_um = [15.0, 13.0]
