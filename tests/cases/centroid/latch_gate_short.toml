description = "Latch with the gate of the first A unit also on the VB track, which joins VB to QN"
kind = "mos"

[[pair]]
name = "L"
sides = { A = "Q", B = "QN" }
gate_nets = { A = "QN", B = "Q" }
gates = { A = "QN", B = "Q" }
dummy_net = "VSS"
drawn = "ABBA"

[[pair.unit]]
column = 0
gate_also = "VB"

[expect]
ok = false
rows = { L = ["ABBA"] }
messages = ["unit A1 (row 1, column 1) at (1.530, 0.500) um: gate reaches QN, VB, stated QN",
            "unit A2 (row 1, column 4) at (13.530, 0.500) um: gate reaches QN, VB, stated QN"]
