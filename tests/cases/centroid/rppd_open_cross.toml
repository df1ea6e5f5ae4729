description = "D A B B A D, far ends tied on VDD, with the top head of the second A segment on B1 instead of VDD, so its ends reach both sides"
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

[[pair.unit]]
column = 4
fault = "cross"

[expect]
ok = false
rows = { R = ["DABBD"] }
messages = ["rppd unit at (12.500, 1.000) um: ends reach A1, B1"]
