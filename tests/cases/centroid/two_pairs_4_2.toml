description = "Two pairs in one cell, P off by 4 nm and Q off by 2 nm"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 0
dx_nm = 8

[[pair]]
name = "Q"
sides = { A = "CC", B = "CD" }
drawn = "ABBA/BAAB"
origin_um = [0.0, -20.0]

[[pair.unit]]
row = 1
column = 1
dx_nm = 8

[expect]
ok = false
worst_nm = 4.0
rows = { P = ["ABBA"], Q = ["ABBA", "BAAB"] }
messages = ["centroids apart by dx -4.0 dy 0.0 nm", "unit A1 (row 1, column 1)", "unit A3 (row 2, column 2)"]
