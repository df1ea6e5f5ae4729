description = "A tie ring without corner contacts, the first contact of each side 5 nm more than one pitch from its corner"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
offset_nm = 405
corners = false

[expect]
ok = false
worst_gap_nm = 405.0
gaps_nm = { T = { left = 405.0, bottom = 405.0, right = 405.0, top = 405.0 } }
messages = ["bottom side: contact gap 405.0 nm, pitch 400.0 nm"]
