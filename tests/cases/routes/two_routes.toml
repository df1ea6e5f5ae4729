description = "Two straight pairs, A equal and B with N one grid step longer"

[[route]]
name = "A"
p_nm = [[-700, 0], [-700, 20000]]
labels = { P = "A_P", N = "A_N" }

[[route]]
name = "B"
p_nm = [[-700, 30000], [-700, 50000]]
labels = { P = "B_P", N = "B_N" }

[route.N]
points_nm = [[700, 30000], [700, 50005]]

[expect]
ok = true
worst_difference_nm = 5
difference_nm = { A = 0, B = 5 }
longer = { B = "N" }
