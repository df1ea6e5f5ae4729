description = "An nmos with a tie ring around it and an isolation ring around both, the tie ring labelled through Metal2"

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
gaps_nm = { T = { left = 400.0, bottom = 400.0, right = 400.0, top = 400.0 }, I = { left = 400.0, bottom = 400.0, right = 400.0, top = 400.0 } }
reached = { T = ["VSS"], I = ["VDD"] }
