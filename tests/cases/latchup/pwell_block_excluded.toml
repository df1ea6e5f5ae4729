description = "N+ under PWell:block 40 um from the tie is not counted"
nplus = [[4.0, 0.0, 10.0, 8.0], [30.0, 0.0, 40.0, 8.0]]
ties = [[-2.0, 0.0, 0.0, 8.0]]
pwell_block = [[28.0, -2.0, 42.0, 10.0]]

[expect]
ok = true
worst_um = 10.0
where_x_um = 10.0
