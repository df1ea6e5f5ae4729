description = "N+ strip whose far edge is 20.005 um from the edge of a tie strip"
nplus = [[5.0, 0.0, 20.005, 10.0]]
ties = [[-2.0, 0.0, 0.0, 10.0]]

[expect]
ok = false
worst_um = 20.005
where_x_um = 20.005
messages = ["is 20.005 um from the nearest pSD tie, limit 20 um"]
