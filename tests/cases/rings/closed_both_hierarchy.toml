description = "The closed tie and isolation rings drawn in a subcell, labelled in the top cell"
hierarchy = true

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

[expect]
ok = true
worst_gap_nm = 400.0
layers = { T = { ptap = [1, 1], Metal1 = [1, 1] }, I = { ntap = [1, 1], NWell = [1, 1], nBuLay = [1, 1], "NWell over nBuLay" = [1, 1], Metal1 = [1, 1] } }
reached = { T = ["VSS"], I = ["VDD"] }
