description = "1:4 nmos mirror D O O R O O O O R O O D at a 4 um pitch, dummies and sources on VSS"
kind = "mos"

[[pair]]
name = "M"
sides = { R = "IREF", O = "IOUT" }
gate_net = "IREF"
dummy_net = "VSS"
dummy = "VSS"
drawn = "DOOROOOOROOD"

[expect]
ok = true
worst_nm = 0.0
rows = { M = ["DOOROOOOROOD"] }
