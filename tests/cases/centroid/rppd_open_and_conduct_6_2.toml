description = "Two resistor pairs in one cell: R with its far ends tied on VDD, boxed, open bodies, off by 6 nm; S with conducting bodies, off by 2 nm"
kind = "rppd"

[[pair]]
name = "R"
sides = { A = "TA", B = "TB" }
ends = { A = "VDD", B = "VDD" }
inner = { A = "A1", B = "B1" }
dummy_net = "VDD"
dummy = "VDD"
drawn = "DABBAD"
stated_sides = { A = "A1", B = "B1" }
bodies = "open"
box_nm = [-1000, -1000, 17000, 3000]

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
messages = ["centroids apart by dx -6.0 dy 0.0 nm", "centroids apart by dx -2.0 dy 0.0 nm", "unit A1 (row 1, column 2)"]
