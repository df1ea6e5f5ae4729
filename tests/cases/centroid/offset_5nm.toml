description = "First A unit moved 10 nm right, so side A moves 5 nm"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 0
dx_nm = 10

[expect]
ok = true
worst_nm = 5.0
rows = { P = ["ABBA"] }

