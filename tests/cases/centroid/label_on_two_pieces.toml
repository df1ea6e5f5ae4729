description = "ABBA with a second CA label on a Metal3 island that no unit reaches"

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[[pair.island]]
net = "CA"
at_um = [-10.0, 10.0]

[expect]
ok = false
messages = ["net CA (side A) is labelled on 2 unconnected pieces of metal"]
