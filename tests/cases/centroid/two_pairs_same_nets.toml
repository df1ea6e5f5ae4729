description = "Two ABBA pairs on the same net names, Q 12 nm off in its first unit, a Metal4 strap joining their CA bars"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"
box_nm = [-1000, -1000, 18400, 1000]
probes = { CA = { layer = "Metal3", point_nm = [0, 1750] }, CB = { layer = "Metal3", point_nm = [0, 2650] } }

[[pair]]
name = "Q"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"
origin_um = [0.0, -20.0]
box_nm = [-1000, -21000, 18400, -19000]
probes = { CA = { layer = "Metal3", point_nm = [0, -18250] }, CB = { layer = "Metal3", point_nm = [0, -17350] } }

[[pair.unit]]
row = 0
column = 0
dx_nm = 12

[[shape]]
layer = "Via3"
box_nm = [-3095, 1655, -2905, 1845]

[[shape]]
layer = "Via3"
box_nm = [-3095, -18345, -2905, -18155]

[[shape]]
layer = "Metal4"
box_nm = [-3250, -18500, -2750, 2000]

[expect]
ok = false
worst_nm = 6.0
rows = { P = ["ABBA"], Q = ["ABBA"] }
messages = ["centroids apart by dx -6.0 dy 0.0 nm",
            "unit A1 (row 1, column 1) at (0.012, -20.000) um is off its row by dx 12.0 dy 0.0 nm"]
