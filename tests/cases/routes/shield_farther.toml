description = "The bent pair with the shields of P drawn 310 nm from it, 300 nm stated"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 20000]]

[route.P]
shield_gap_nm = 310

[expect]
ok = false
messages = ["half P: no shield at the gap"]
