description = "ABBA over BAAB with one A unit of the lower row moved one grid step right, so side A moves 1.25 nm"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA/BAAB"

[[pair.unit]]
row = 1
column = 2
dx_nm = 5

[expect]
ok = false
worst_nm = 1.25
off_pitch_nm = 5.0
rows = { P = ["ABBA", "BAAB"] }
messages = ["centroids apart by dx -1.2 dy 0.0 nm", "unit A4 (row 2, column 3) at (11.605, -8.000) um is off its row by dx 5.0 dy 0.0 nm"]
