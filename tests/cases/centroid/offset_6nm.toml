description = "First A unit moved 12 nm right, so side A moves 6 nm"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 0
dx_nm = 12

[expect]
ok = false
worst_nm = 6.0
off_pitch_nm = 12.0
rows = { P = ["ABBA"] }
messages = ["centroids apart by dx -6.0 dy 0.0 nm", "unit A1 (row 1, column 1) at (0.012, 0.000) um is off its row by dx 12.0 dy 0.0 nm"]
