description = "rppd segments D A B B A D with both far ends and the dummies on VDD, as in the preamplifier; open bodies, sides stated by the inner nets"
kind = "rppd"

[[pair]]
name = "R"
sides = { A = "TA", B = "TB" }
ends = { A = "VDD", B = "VDD" }
inner = { A = "A1", B = "B1" }
dummy_net = "VDD"
dummy = "VDD"
drawn = "DABBAD"
stated_sides = { A = "A1", B = "B1" }
bodies = "open"

[expect]
ok = true
worst_nm = 0.0
rows = { R = ["DABBAD"] }
