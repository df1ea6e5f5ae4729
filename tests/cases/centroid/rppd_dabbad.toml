description = "rppd segments D A B B A D at a 3 um pitch, each side a chain of two, dummies on VDD"
kind = "rppd"

[[pair]]
name = "R"
sides = { A = "TA", B = "TB" }
ends = { A = "BA", B = "BB" }
dummy_net = "VDD"
dummy = "VDD"
drawn = "DABBAD"

[expect]
ok = true
worst_nm = 0.0
rows = { R = ["DABBAD"] }
