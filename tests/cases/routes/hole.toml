description = "The straight pair with a 100 nm square hole in P"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[cut]]
layer = "Metal3"
box_nm = [-750, 4000, -650, 4100]

[expect]
ok = false
route_ok = { pair = false }
lengths_nm = { pair = { N = 20000 } }
messages = ["half P: its Metal3 is not a path of width 400 nm with flush ends (1 hole)"]
