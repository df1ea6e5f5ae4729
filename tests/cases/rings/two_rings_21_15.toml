description = "Two tie rings, A with a bottom gap of 2.1 pitches and B with one of 1.5 pitches"

[[ring]]
name = "A"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]

[[ring.contact]]
side = "bottom"
index = 10
remove = true

[[ring.contact]]
side = "bottom"
index = 11
move_nm = 40

[[ring]]
name = "B"
kind = "tie"
net = "VSS"
guarded_um = [30.0, 0.0, 40.0, 8.0]

[[ring.contact]]
side = "bottom"
index = 10
move_nm = 200

[expect]
ok = false
worst_gap_nm = 840.0
largest_gaps_nm = [840.0, 600.0]
ring_ok = { A = false, B = false }
messages = ["bottom side: contact gap 840.0 nm, pitch 400.0 nm", "bottom side: contact gap 600.0 nm, pitch 400.0 nm"]
