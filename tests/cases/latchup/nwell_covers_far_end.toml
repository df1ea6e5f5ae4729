description = "N+ strip reaching 30 um from the tie, with an NWell over all of it beyond 15 um"
nplus = [[2.0, 0.0, 30.0, 5.0]]
ties = [[-2.0, 0.0, 0.0, 5.0]]
nwell = [[15.0, -2.0, 32.0, 7.0]]

[expect]
ok = true
worst_um = 15.0
where_x_um = 15.0
