description = "Two tie rings drawn at a 0.3 um pitch with one bottom contact moved, A by 80 nm and B by 40 nm"

[[ring]]
name = "A"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
drawn_pitch_nm = 300

[[ring.contact]]
side = "bottom"
index = 10
move_nm = 80

[[ring]]
name = "B"
kind = "tie"
net = "VSS"
guarded_um = [30.0, 0.0, 40.0, 8.0]
drawn_pitch_nm = 300

[[ring.contact]]
side = "bottom"
index = 10
move_nm = 40

[expect]
ok = true
worst_gap_nm = 380.0
largest_gaps_nm = [380.0, 340.0]
gaps_nm = { A = { left = 300.0, bottom = 380.0, right = 300.0, top = 300.0 }, B = { left = 300.0, bottom = 340.0, right = 300.0, top = 300.0 } }
