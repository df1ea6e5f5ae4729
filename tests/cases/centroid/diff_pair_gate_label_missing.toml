description = "Differential pair A B B A with gates on INP and INN and the INP label left out"
kind = "mos"
omit_labels = ["INP"]

[[pair]]
name = "P"
sides = { A = "OUTN", B = "OUTP" }
gate_nets = { A = "INP", B = "INN" }
gates = { A = "INP", B = "INN" }
dummy_net = "VSS"
drawn = "ABBA"

[expect]
ok = false
rows = { P = ["ABBA"] }
messages = ["net INP (gate A) has no label on a metal shape",
            "unit A1 (row 1, column 1) at (1.530, 0.500) um: gate reaches no labelled net, stated INP",
            "unit A2 (row 1, column 4) at (13.530, 0.500) um: gate reaches no labelled net, stated INP"]
