description = "The bent pair with the shields of P drawn 200 nm from it, 300 nm stated"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 20000]]

[route.P]
shield_gap_nm = 200

[expect]
ok = false
unshielded = { pair = 0 }
messages = ["half P: shield inside the gap"]
