description = "The bent pair with P drawn 410 nm wide"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 20000]]

[route.P]
width_nm = 410

[expect]
ok = false
messages = ["half P: its Metal3 is not a path of width 400 nm with flush ends (0 flush ends of the width, needs two)"]
