description = "A straight pair mirrored about x = 0, a shield line on both sides of each half, the middle one shared"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[expect]
ok = true
lengths_nm = { pair = { P = 20000, N = 20000 } }
difference_nm = { pair = 0 }
unshielded = { pair = 0 }
