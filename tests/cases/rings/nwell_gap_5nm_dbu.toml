description = "A cut of one database unit (5 nm) across the right side of the NWell"
dbu_nm = 5

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]

[[ring.cut]]
layer = "NWell"
side = "right"
width_nm = 5

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"

[expect]
ok = false
ring_ok = { I = false, T = true }
layers = { I = { ntap = [1, 0], NWell = [1, 0], nBuLay = [1, 1], "NWell over nBuLay" = [1, 0], Metal1 = [1, 1] } }
messages = ["NWell 31/0: 1 polygon with 0 holes"]
