description = "The straight pair with the outer shield of N starting one 5 nm grid step after the route's start"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[cut]]
layer = "Metal3"
box_nm = [1000, -100, 1800, 5]

[expect]
ok = false
lengths_nm = { pair = { P = 20000, N = 20000 } }
unshielded = { pair = 1 }
messages = ["half N: no shield at the gap from (1.200, 0.000) to (1.201, 0.005) um, 5.0 nm"]
