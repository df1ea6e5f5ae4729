description = "The straight pair with a Via2 and a Metal2 pad at the start of each half"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[shape]]
layer = "Via2"
box_nm = [-795, 205, -605, 395]

[[shape]]
layer = "Metal2"
box_nm = [-900, 100, -500, 500]

[[shape]]
layer = "Via2"
box_nm = [605, 205, 795, 395]

[[shape]]
layer = "Metal2"
box_nm = [500, 100, 900, 500]

[expect]
ok = true
lengths_nm = { pair = { P = 20000, N = 20000 } }
