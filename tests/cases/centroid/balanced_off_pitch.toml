description = "Both A units moved 10 nm towards each other, so side A keeps its centroid while both leave the pitch"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 0
dx_nm = 10

[[pair.unit]]
row = 0
column = 3
dx_nm = -10

[expect]
ok = false
worst_nm = 0.0
off_pitch_nm = 10.0
rows = { P = ["ABBA"] }
messages = ["unit A1 (row 1, column 1) at (0.010, 0.000) um is off its row by dx 10.0 dy 0.0 nm", "unit A2 (row 1, column 4) at (17.390, 0.000) um is off its row by dx -10.0 dy 0.0 nm"]
