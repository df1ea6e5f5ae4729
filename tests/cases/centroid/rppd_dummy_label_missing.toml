description = "D A B B A D with the VDD label left out"
kind = "rppd"
omit_labels = ["VDD"]

[[pair]]
name = "R"
sides = { A = "TA", B = "TB" }
ends = { A = "BA", B = "BB" }
dummy_net = "VDD"
dummy = "VDD"
drawn = "DABBAD"

[expect]
ok = false
rows = { R = ["ABBA"] }
messages = ["net VDD (dummy) has no label", "rppd unit at (15.500, 1.000) um: body reaches none of the stated nets"]
