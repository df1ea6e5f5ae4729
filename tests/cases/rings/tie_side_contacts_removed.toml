description = "The closed pair with every contact of the tie ring's bottom side removed, corners included"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
omit_sides = ["bottom"]

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]

[expect]
ok = false
ring_ok = { T = false, I = true }
layers = { T = { ptap = [1, 1], Metal1 = [1, 1] } }
gaps_nm = { T = { left = 400.0, bottom = 12400.0, right = 400.0, top = 400.0 } }
reached = { T = ["VSS"] }
messages = ["bottom side: no contacts"]
