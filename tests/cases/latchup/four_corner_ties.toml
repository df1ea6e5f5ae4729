description = "N+ square between four small ties at its corners, farthest at its centre"
nplus = [[1.0, 1.0, 23.0, 23.0]]
ties = [[-2.0, -2.0, 0.0, 0.0], [24.0, -2.0, 26.0, 0.0], [-2.0, 24.0, 0.0, 26.0], [24.0, 24.0, 26.0, 26.0]]

[expect]
ok = true
worst_um = 16.970562748477143  # 12 sqrt(2)
where_um = [12.0, 12.0]
