description = "Latch with the gate of the second A unit on its own drain net Q"
kind = "mos"

[[pair]]
name = "L"
sides = { A = "Q", B = "QN" }
gate_nets = { A = "QN", B = "Q" }
gates = { A = "QN", B = "Q" }
dummy_net = "VSS"
drawn = "ABBA"

[[pair.unit]]
column = 3
fault = "gate_swap"

[expect]
ok = false
worst_nm = 0.0
rows = { L = ["ABBA"] }
messages = ["unit A2 (row 1, column 4) at (13.530, 0.500) um: gate reaches Q, stated QN"]
