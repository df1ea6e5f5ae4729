description = "rppd segments A B B A A B B A, each side a chain of four whose two inner segments have no labelled head"
kind = "rppd"

[[pair]]
name = "R"
sides = { A = "TA", B = "TB" }
ends = { A = "BA", B = "BB" }
drawn = "ABBAABBA"

[expect]
ok = true
worst_nm = 0.0
rows = { R = ["ABBAABBA"] }
