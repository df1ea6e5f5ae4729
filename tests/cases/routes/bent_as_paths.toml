description = "The bent pair and its shields drawn as GDS paths with flush ends"
paths = true

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 20000]]

[expect]
ok = true
lengths_nm = { pair = { P = 25000, N = 25000 } }
difference_nm = { pair = 0 }
