description = "ABBA drawn without EmWind"
omit_layers = ["EmWind"]

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[expect]
ok = false
messages = ["no npn units", "side A (CA) has no units"]
