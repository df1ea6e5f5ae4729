description = "The bent pair with the end of N 5 nm further north"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 20000]]

[route.N]
points_nm = [[700, 0], [700, 10000], [5700, 10000], [5700, 20005]]

[expect]
ok = true
lengths_nm = { pair = { P = 25000, N = 25005 } }
difference_nm = { pair = 5 }
longer = { pair = "N" }
