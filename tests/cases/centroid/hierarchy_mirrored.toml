description = "ABBA over BAAB placed as subcell instances, the lower row mirrored about its x axis"
hierarchy = true

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA/BAAB"
mirrored_rows = [1]
base_net = "CA"

[expect]
ok = true
worst_nm = 0.0
rows = { P = ["ABBA", "BAAB"] }
