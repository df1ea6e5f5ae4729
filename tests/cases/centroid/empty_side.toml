description = "Only A units drawn where ABBA is stated"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "AAAA"
stated = "ABBA"

[expect]
ok = false
messages = ["side B (CB) has no units"]
