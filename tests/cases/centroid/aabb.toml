description = "AABB drawn where ABBA is stated"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "AABB"
stated = "ABBA"

[expect]
ok = false
worst_nm = 11600.0
rows = { P = ["AABB"] }
messages = ["centroids apart by dx 11600.0 dy 0.0 nm", "rows read AABB, stated ABBA"]
