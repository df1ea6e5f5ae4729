description = "Latch with the gate of the first B unit unconnected"
kind = "mos"

[[pair]]
name = "L"
sides = { A = "Q", B = "QN" }
gate_nets = { A = "QN", B = "Q" }
gates = { A = "QN", B = "Q" }
dummy_net = "VSS"
drawn = "ABBA"

[[pair.unit]]
column = 1
fault = "gate_float"

[expect]
ok = false
rows = { L = ["ABBA"] }
messages = ["unit B1 (row 1, column 2) at (5.530, 0.500) um: gate reaches no labelled net, stated Q"]
