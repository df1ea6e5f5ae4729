description = "AABB over BBAA where ABBA over BAAB is stated; the overall centroids coincide"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "AABB/BBAA"
stated = "ABBA/BAAB"

[expect]
ok = false
worst_nm = 0.0
rows = { P = ["AABB", "BBAA"] }
messages = ["rows read AABB/BBAA, stated ABBA/BAAB"]
