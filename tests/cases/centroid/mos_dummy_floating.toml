description = "Mirror with every terminal of the left dummy unconnected"
kind = "mos"

[[pair]]
name = "M"
sides = { R = "IREF", O = "IOUT" }
gate_net = "IREF"
dummy_net = "VSS"
dummy = "VSS"
drawn = "DOOROOOOROOD"

[[pair.unit]]
column = 0
fault = "float"

[expect]
ok = false
rows = { M = ["OOROOOOROOD"] }
messages = ["mos unit at (0.840, 0.500) um: diffusion reaches none of the stated nets", "mos unit at (2.220, 0.500) um: diffusion reaches none of the stated nets"]
