description = "Two mirrors in one cell, M off by 4 nm and N off by 2 nm, each with its own dummy net"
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
dx_nm = 8

[[pair]]
name = "N"
sides = { R = "IREF2", O = "IOUT2" }
gate_net = "IREF2"
dummy_net = "VSS2"
dummy = "VSS2"
drawn = "DROORD"
origin_um = [0.0, -10.0]

[[pair.unit]]
column = 1
dx_nm = 4

[expect]
ok = false
worst_nm = 4.0
rows = { M = ["DOOROOOOROOD"], N = ["DROORD"] }
messages = ["centroids apart by dx -4.0 dy 0.0 nm", "unit R1 (row 1, column 4)", "unit R1 (row 1, column 2)"]
