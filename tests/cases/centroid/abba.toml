description = "One row ABBA at a 5.8 um pitch from x = 0"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[expect]
ok = true
worst_nm = 0.0
rows = { P = ["ABBA"] }
