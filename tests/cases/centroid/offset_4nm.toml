description = "First A unit moved 8 nm right, so side A moves 4 nm"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 0
dx_nm = 8

[expect]
ok = false
worst_nm = 4.0
off_pitch_nm = 8.0
rows = { P = ["ABBA"] }
messages = ["centroids apart by dx -4.0 dy 0.0 nm", "unit A1 (row 1, column 1) at (0.008, 0.000) um is off its row by dx 8.0 dy 0.0 nm"]
