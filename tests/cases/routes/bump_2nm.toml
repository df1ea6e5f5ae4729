description = "The straight pair with a bump 2 nm high and 10 nm long on the left side of P"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[shape]]
layer = "Metal3"
box_nm = [-902, 4000, -900, 4010]

[expect]
ok = false
messages = ["half P: its Metal3 is not a path of width 400 nm with flush ends"]
