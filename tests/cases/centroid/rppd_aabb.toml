description = "rppd segments A A B B drawn where A B B A is stated"
kind = "rppd"

[[pair]]
name = "R"
sides = { A = "TA", B = "TB" }
ends = { A = "BA", B = "BB" }
drawn = "AABB"
stated = "ABBA"

[expect]
ok = false
worst_nm = 6000.0
rows = { R = ["AABB"] }
messages = ["centroids apart by dx 6000.0 dy 0.0 nm", "rows read AABB, stated ABBA"]
