description = "N+ Activ and no tie at all"
nplus = [[0.0, 0.0, 5.0, 5.0]]

[expect]
ok = false
messages = ["and no pSD tie"]
