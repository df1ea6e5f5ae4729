description = "A tie ring with its contacts drawn 5 nm further apart than the stated 0.4 um pitch"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
drawn_pitch_nm = 405

[expect]
ok = false
worst_gap_nm = 405.0
gaps_nm = { T = { left = 405.0, bottom = 405.0, right = 405.0, top = 405.0 } }
messages = ["left side: contact gap 405.0 nm, pitch 400.0 nm"]
