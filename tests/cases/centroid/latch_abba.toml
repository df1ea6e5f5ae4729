description = "Cross-coupled nmos latch A B B A at a 4 um pitch, A drains on Q and gates on QN, B the other way round"
kind = "mos"

[[pair]]
name = "L"
sides = { A = "Q", B = "QN" }
gate_nets = { A = "QN", B = "Q" }
gates = { A = "QN", B = "Q" }
dummy_net = "VSS"
drawn = "ABBA"

[expect]
ok = true
worst_nm = 0.0
rows = { L = ["ABBA"] }
