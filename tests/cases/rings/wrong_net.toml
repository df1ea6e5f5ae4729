description = "The closed pair with the tie ring's label saying VDD where VSS is stated"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
label = "VDD"

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]

[expect]
ok = false
ring_ok = { T = false, I = true }
reached = { T = ["VDD"], I = ["VDD"] }
messages = ["the ring's diffusion reaches VDD, stated VSS"]
