description = "The closed pair with a VDD label on the tie ring's Metal1 beside its VSS route"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
extra_labels = ["VDD"]

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]

[expect]
ok = false
ring_ok = { T = false, I = true }
reached = { T = ["VDD", "VSS"] }
messages = ["the ring's diffusion reaches VDD besides VSS"]
