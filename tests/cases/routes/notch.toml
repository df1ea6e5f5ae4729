description = "The straight pair with a notch 50 nm deep and 200 nm long in the left side of P"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[cut]]
layer = "Metal3"
box_nm = [-910, 4000, -850, 4200]

[expect]
ok = false
messages = ["half P: its Metal3 is not a path of width 400 nm with flush ends (its sides have 2 and 6 corners)"]
