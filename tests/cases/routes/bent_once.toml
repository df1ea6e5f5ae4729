description = "A pair with one bend each, P from (-10700, 0) east to (-700, 0) and north to (-700, 5000)"

[[route]]
name = "pair"
p_nm = [[-10700, 0], [-700, 0], [-700, 5000]]

[expect]
ok = true
lengths_nm = { pair = { P = 15000, N = 15000 } }
difference_nm = { pair = 0 }
