description = "An isolation ring drawn without any NWell"

[[ring]]
name = "I"
kind = "isolation"
net = "VDD"
guarded_um = [0.0, 0.0, 10.0, 8.0]
omit_layers = ["NWell"]

[expect]
ok = false
layers = { I = { ntap = [0, 0], NWell = [0, 0], nBuLay = [1, 1], "NWell over nBuLay" = [0, 0], Metal1 = [0, 0] } }
messages = ["NWell 31/0: no shapes in the ring band", "no diffusion to trace the net from"]
