description = "The straight pair with P 100 nm longer"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20100]]

[route.N]
points_nm = [[700, 0], [700, 20000]]

[expect]
ok = false
lengths_nm = { pair = { P = 20100, N = 20000 } }
difference_nm = { pair = 100 }
longer = { pair = "P" }
messages = ["half P is longer: P 20100.0 nm, N 20000.0 nm, 100.0 nm apart"]
