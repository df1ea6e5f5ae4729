description = "ABBA with the CB label left out"
omit_labels = ["CB"]

[[pair]]
name = "P"
sides = { A = "CA", B = "CB" }
drawn = "ABBA"

[expect]
ok = false
messages = ["net CB (side B) has no label", "collector reaches none of the stated nets"]
