description = "The straight pair with no label on P"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[route.P]
label = ""

[expect]
ok = false
messages = ["half P: no label P_START on Metal3 (30/25)"]
