description = "The straight pair with the label of P on the Metal2 label layer"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[route.P]
label_metal = "Metal2"

[expect]
ok = false
messages = ["half P: label P_START is on Metal2, not on Metal3 (30/25)"]
