description = "The straight pair with P's start joined to its left shield through Via2 and a Metal2 bar"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[shape]]
layer = "Via2"
box_nm = [-795, 205, -605, 395]

[[shape]]
layer = "Via2"
box_nm = [-1495, 205, -1305, 395]

[[shape]]
layer = "Metal2"
box_nm = [-1600, 100, -500, 500]

[expect]
ok = false
messages = ["half P: shorted to shield VSS"]
