description = "The closed pair with no contacts in the tie ring"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
omit_sides = ["left", "bottom", "right", "top"]

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]

[expect]
ok = false
ring_ok = { T = false, I = true }
layers = { T = { ptap = [1, 1], Metal1 = [1, 1] } }
gaps_nm = { T = { left = 10400.0, bottom = 12400.0, right = 10400.0, top = 12400.0 } }
reached = { T = [] }
messages = ["no contacts between the ring's diffusion and its Metal1", "left side: no contacts",
            "the ring's diffusion reaches no label, stated VSS"]
