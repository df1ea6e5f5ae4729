description = "The bent pair with a 10 nm jog west in the last segment of P, its shields jogging with it"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 15000], [-5710, 15000], [-5710, 20000]]

[route.N]
points_nm = [[700, 0], [700, 10000], [5700, 10000], [5700, 20000]]

[expect]
ok = false
lengths_nm = { pair = { P = 25010, N = 25000 } }
difference_nm = { pair = 10 }
longer = { pair = "P" }
unshielded = { pair = 0 }
messages = ["half P is longer: P 25010.0 nm, N 25000.0 nm, 10.0 nm apart, at most 5 nm"]
