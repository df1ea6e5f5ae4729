description = "D A B B A D, far ends tied on VDD, with the top head of the left dummy unconnected, so only one end reaches VDD"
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
column = 0
fault = "half"

[expect]
ok = false
rows = { R = ["ABBAD"] }
messages = ["rppd unit at (0.500, 1.000) um: ends reach VDD and no stated net; a dummy has its net at both ends"]
