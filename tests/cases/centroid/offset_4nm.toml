description = "First A unit moved 8 nm right, so side A moves 4 nm"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 0
dx_nm = 8

[expect]
ok = true
worst_nm = 4.0
rows = { P = ["ABBA"] }

