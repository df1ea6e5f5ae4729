description = "A pair with two bends each, mirrored about x = 0, the shield lines following every bend"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 20000]]

[expect]
ok = true
lengths_nm = { pair = { P = 25000, N = 25000 } }
difference_nm = { pair = 0 }
unshielded = { pair = 0 }
