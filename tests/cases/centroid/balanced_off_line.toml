description = "A units moved 10 nm up and down, so side A keeps its centroid while both leave the row's line"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 0
dy_nm = 10

[[pair.unit]]
row = 0
column = 3
dy_nm = -10

[expect]
ok = false
worst_nm = 0.0
off_pitch_nm = 10.0
rows = { P = ["ABBA"] }
messages = ["unit A1 (row 1, column 1) at (0.000, 0.010) um is off its row by dx 0.0 dy 10.0 nm", "unit A2 (row 1, column 4) at (17.400, -0.010) um is off its row by dx 0.0 dy -10.0 nm"]
