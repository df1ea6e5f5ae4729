description = "First A unit moved 10 nm right, so side A moves 5 nm"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 0
dx_nm = 10

[expect]
ok = false
worst_nm = 5.0
off_pitch_nm = 10.0
rows = { P = ["ABBA"] }
messages = ["centroids apart by dx -5.0 dy 0.0 nm", "unit A1 (row 1, column 1) at (0.010, 0.000) um is off its row by dx 10.0 dy 0.0 nm"]
