description = "The straight pair with a Metal3 bar from P to its left shield"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 20000]]

[[shape]]
layer = "Metal3"
box_nm = [-1300, 5000, -800, 5400]

[expect]
ok = false
lengths_nm = { pair = { N = 20000 } }
messages = ["half P: shorted to shield VSS"]
