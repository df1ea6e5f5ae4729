description = "ABBA wired as a mirror, every base on CA, so only collectors may decide the side"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"
base_net = "CA"

[expect]
ok = true
worst_nm = 0.0
rows = { P = ["ABBA"] }
