description = "N+ box beyond the corner of a tie, 14.3 um along each axis, so past the limit only as the crow flies"
nplus = [[3.0, 3.0, 16.3, 16.3]]
ties = [[0.0, 0.0, 2.0, 2.0]]

[expect]
ok = false
worst_um = 20.223253941935103  # 14.3 * sqrt(2)
where_um = [16.3, 16.3]
