description = "A tie ring alone, labelled on its own Metal1, stated without its outer box"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
state_outer = false

[expect]
ok = true
worst_gap_nm = 400.0
layers = { T = { ptap = [1, 1], Metal1 = [1, 1] } }
reached = { T = ["VSS"] }
