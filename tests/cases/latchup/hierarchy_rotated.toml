description = "N+ box 4 x 18 um in a subcell placed rotated by 90 degrees, lying from 1.5 to 19.5 um right of the tie"
ties = [[-2.0, 0.0, 0.0, 10.0]]

[subcell]
nplus = [[0.0, 0.0, 4.0, 18.0]]
at_um = [19.5, 0.0]
rotation = 90

[expect]
ok = true
worst_um = 19.5
where_x_um = 19.5
