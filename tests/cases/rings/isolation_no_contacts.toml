description = "The closed pair with no contacts in the isolation ring"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]
omit_sides = ["left", "bottom", "right", "top"]

[expect]
ok = false
ring_ok = { T = true, I = false }
gaps_nm = { I = { left = 16000.0, bottom = 18000.0, right = 16000.0, top = 18000.0 } }
reached = { I = [] }
messages = ["no contacts between the ring's diffusion and its Metal1", "the ring's diffusion reaches no label, stated VDD"]
