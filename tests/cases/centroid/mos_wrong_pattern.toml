description = "Mirror drawn D R R O O O O O O O O D where D O O R O O O O R O O D is stated"
kind = "mos"

[[pair]]
name = "M"
sides = { R = "IREF", O = "IOUT" }
gate_net = "IREF"
dummy_net = "VSS"
dummy = "VSS"
drawn = "DRROOOOOOOOD"
stated = "DOOROOOOROOD"

[expect]
ok = false
worst_nm = 20000.0
rows = { M = ["DRROOOOOOOOD"] }
messages = ["centroids apart by dx 20000.0 dy 0.0 nm", "rows read DRROOOOOOOOD, stated DOOROOOOROOD"]
