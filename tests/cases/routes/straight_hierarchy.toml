description = "The straight pair drawn in a subcell, the labels in the top cell"
hierarchy = true

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[expect]
ok = true
lengths_nm = { pair = { P = 20000, N = 20000 } }
difference_nm = { pair = 0 }
