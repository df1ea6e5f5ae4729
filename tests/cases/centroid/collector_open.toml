description = "ABBA with the collector via of the third unit left out"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 2
fault = "open"

[expect]
ok = false
messages = ["unit at (11.600, 0.000) um: collector reaches none of the stated nets"]
