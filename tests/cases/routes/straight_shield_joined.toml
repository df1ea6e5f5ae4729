description = "The straight pair with its three shield lines joined through Via2 and a Metal2 bar near their far end"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[shape]]
layer = "Via2"
box_nm = [-1495, 19505, -1305, 19695]

[[shape]]
layer = "Via2"
box_nm = [-95, 19505, 95, 19695]

[[shape]]
layer = "Via2"
box_nm = [1305, 19505, 1495, 19695]

[[shape]]
layer = "Metal2"
box_nm = [-1600, 19400, 1600, 19800]

[expect]
ok = true
lengths_nm = { pair = { P = 20000, N = 20000 } }
difference_nm = { pair = 0 }
unshielded = { pair = 0 }
