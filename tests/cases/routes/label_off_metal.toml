description = "The straight pair with the label of P placed in the gap beside it"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[route.P]
label_at_nm = [-1000, 100]

[expect]
ok = false
messages = ["half P: label P_START at (-1.000, 0.100) um lies on no Metal3"]
