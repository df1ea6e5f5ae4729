description = "The closed pair with a 5 nm cut across the right side of the tie ring's Metal1"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"

[[ring.cut]]
layer = "Metal1"
side = "right"
width_nm = 5

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]

[expect]
ok = false
ring_ok = { T = false, I = true }
layers = { T = { ptap = [1, 1], Metal1 = [1, 0] } }
reached = { T = ["VSS"] }
messages = ["Metal1 8/0: 1 polygon with 0 holes, needs one polygon with one hole"]
