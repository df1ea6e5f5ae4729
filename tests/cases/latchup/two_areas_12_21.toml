description = "Two N+ strips beside one tie strip, far edges at 12 and 21 um"
nplus = [[4.0, 0.0, 12.0, 8.0], [4.0, 20.0, 21.0, 28.0]]
ties = [[-2.0, 0.0, 0.0, 40.0]]

[expect]
ok = false
worst_um = 21.0
where_x_um = 21.0
messages = ["is 21.000 um from the nearest pSD tie"]
