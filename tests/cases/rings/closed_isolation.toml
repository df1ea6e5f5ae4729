description = "An isolation ring alone, labelled through Metal2"

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"

[expect]
ok = true
worst_gap_nm = 400.0
layers = { I = { ntap = [1, 1], NWell = [1, 1], nBuLay = [1, 1], "NWell over nBuLay" = [1, 1], Metal1 = [1, 1] } }
reached = { I = ["VDD"] }
