description = "1:4 pmos mirror D O O R O O O O R O O D, dummies and sources on VDD"
kind = "mos"

[[pair]]
name = "M"
device = "pmos"
sides = { R = "IREF", O = "IOUT" }
gate_net = "IREF"
dummy_net = "VDD"
dummy = "VDD"
drawn = "DOOROOOOROOD"

[expect]
ok = true
worst_nm = 0.0
rows = { M = ["DOOROOOOROOD"] }
