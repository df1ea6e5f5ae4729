description = "The straight pair with P and N joined through Via2 and a Metal2 bar under the middle shield"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[shape]]
layer = "Via2"
box_nm = [-795, 205, -605, 395]

[[shape]]
layer = "Via2"
box_nm = [605, 205, 795, 395]

[[shape]]
layer = "Metal2"
box_nm = [-900, 100, 900, 500]

[expect]
ok = false
messages = ["halves P and N: shorted to each other"]
