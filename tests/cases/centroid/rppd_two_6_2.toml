description = "Two resistor pairs in one cell, R off by 6 nm and S off by 2 nm, each with its own dummy net"
kind = "rppd"

[[pair]]
name = "R"
sides = { A = "TA", B = "TB" }
ends = { A = "BA", B = "BB" }
dummy_net = "VDD"
dummy = "VDD"
drawn = "DABBAD"

[[pair.unit]]
column = 1
dx_nm = 12

[[pair]]
name = "S"
sides = { A = "TC", B = "TD" }
ends = { A = "BC", B = "BD" }
dummy_net = "VDD2"
dummy = "VDD2"
drawn = "DABBAD"
origin_um = [0.0, -10.0]

[[pair.unit]]
column = 1
dx_nm = 4

[expect]
ok = false
worst_nm = 6.0
rows = { R = ["DABBAD"], S = ["DABBAD"] }
messages = ["centroids apart by dx -6.0 dy 0.0 nm", "unit A1 (row 1, column 2)"]
