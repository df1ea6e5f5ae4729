description = "The only p+ Activ lies in an NWell, so it is no substrate tie"
nplus = [[4.0, 0.0, 10.0, 8.0]]
ties = [[-2.0, 0.0, 0.0, 8.0]]
nwell = [[-4.0, -2.0, 1.0, 10.0]]

[expect]
ok = false
messages = ["and no pSD tie"]
