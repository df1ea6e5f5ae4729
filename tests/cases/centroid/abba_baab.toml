description = "Two rows, ABBA over BAAB"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA/BAAB"

[expect]
ok = true
worst_nm = 0.0
rows = { P = ["ABBA", "BAAB"] }
