description = "ABBA with the collector of the first unit reaching both bars"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.unit]]
row = 0
column = 0
fault = "short"

[expect]
ok = false
messages = ["unit at (0.000, 0.000) um: collector reaches CA, CB"]
