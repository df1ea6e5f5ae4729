description = "The straight pair with the outer shield of P stopping 450 nm short of the route's far end"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[cut]]
layer = "Metal3"
box_nm = [-1800, 19550, -1000, 20100]

[expect]
ok = false
lengths_nm = { pair = { P = 20000, N = 20000 } }
unshielded = { pair = 1 }
messages = ["half P: no shield at the gap from (-1.201, 19.550) to (-1.200, 20.000) um, 450.0 nm"]
