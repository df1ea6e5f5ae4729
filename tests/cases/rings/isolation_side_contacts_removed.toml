description = "The closed pair with every contact of the isolation ring's top side removed, corners included"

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
omit_sides = ["top"]

[expect]
ok = false
ring_ok = { T = true, I = false }
gaps_nm = { I = { left = 400.0, bottom = 400.0, right = 400.0, top = 18000.0 } }
reached = { I = ["VDD"] }
messages = ["top side: no contacts"]
