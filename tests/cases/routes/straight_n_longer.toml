description = "The straight pair with N 100 nm longer"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[route.N]
points_nm = [[700, 0], [700, 20100]]

[expect]
ok = false
lengths_nm = { pair = { P = 20000, N = 20100 } }
difference_nm = { pair = 100 }
longer = { pair = "N" }
messages = ["half N is longer: P 20000.0 nm, N 20100.0 nm, 100.0 nm apart"]
