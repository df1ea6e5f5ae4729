description = "D A B B A D with the top head of the first A segment also on the TB track"
kind = "rppd"

[[pair]]
name = "R"
sides = { A = "TA", B = "TB" }
ends = { A = "BA", B = "BB" }
dummy_net = "VDD"
dummy = "VDD"
drawn = "DABBAD"

[[pair.unit]]
column = 1
fault = "short"

[expect]
ok = false
messages = ["rppd unit at (3.500, 1.000) um: body reaches TA, TB"]
