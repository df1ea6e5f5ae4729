description = "A tie ring without corner contacts, the first contact of each side one pitch from its corner"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
offset_nm = 400
corners = false

[expect]
ok = true
worst_gap_nm = 400.0
gaps_nm = { T = { left = 400.0, bottom = 400.0, right = 400.0, top = 400.0 } }
