description = "Mirror with the drain of the first R unit on both the IREF and the IOUT track"
kind = "mos"

[[pair]]
name = "M"
sides = { R = "IREF", O = "IOUT" }
gate_net = "IREF"
dummy_net = "VSS"
dummy = "VSS"
drawn = "DOOROOOOROOD"

[[pair.unit]]
column = 3
fault = "short"

[expect]
ok = false
messages = ["mos unit at (12.840, 0.500) um: diffusion reaches IOUT, IREF", "mos unit at (14.220, 0.500) um: diffusion reaches IOUT, IREF"]
