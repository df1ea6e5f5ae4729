description = "AABB drawn and stated, so only the centroids disagree"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "AABB"

[expect]
ok = false
worst_nm = 11600.0
rows = { P = ["AABB"] }
messages = ["centroids apart by dx 11600.0"]
