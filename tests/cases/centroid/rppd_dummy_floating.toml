description = "D A B B A D with both heads of the left dummy unconnected"
kind = "rppd"

[[pair]]
name = "R"
sides = { A = "TA", B = "TB" }
ends = { A = "BA", B = "BB" }
dummy_net = "VDD"
dummy = "VDD"
drawn = "DABBAD"

[[pair.unit]]
column = 0
fault = "float"

[expect]
ok = false
rows = { R = ["ABBAD"] }
messages = ["rppd unit at (0.500, 1.000) um: body reaches none of the stated nets"]
