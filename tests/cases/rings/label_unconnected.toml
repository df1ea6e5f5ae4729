description = "The closed pair with the tie ring's Via1 left out, so its VSS label sits on an unconnected Metal2 route"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
via = false

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]

[expect]
ok = false
ring_ok = { T = false, I = true }
layers = { T = { ptap = [1, 1], Metal1 = [1, 1] } }
reached = { T = [] }
messages = ["the ring's diffusion reaches no label, stated VSS"]
