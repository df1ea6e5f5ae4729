description = "Mirror with dummies on VSS but no dummy net stated, so the dummies reach no stated net"
kind = "mos"

[[pair]]
name = "M"
sides = { R = "IREF", O = "IOUT" }
gate_net = "IREF"
dummy_net = "VSS"
drawn = "DOOROOOOROOD"
stated = "OOROOOOROO"

[expect]
ok = false
rows = { M = ["OOROOOOROO"] }
messages = ["mos unit at (0.840, 0.500) um: diffusion reaches none of the stated nets",
            "mos unit at (46.220, 0.500) um: diffusion reaches none of the stated nets"]
