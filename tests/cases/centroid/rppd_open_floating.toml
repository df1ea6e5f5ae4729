description = "D A B B A D, far ends tied on VDD, with both heads of the first B segment unconnected"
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
column = 2
fault = "float"

[expect]
ok = false
rows = { R = ["DABAD"] }
messages = ["rppd unit at (6.500, 1.000) um: ends reach none of the stated nets", "centroids apart by dx 1500.0 dy 0.0 nm"]
