description = "All N+ lies in an NWell, so the p-well has none"
nplus = [[30.0, 0.0, 40.0, 8.0]]
ties = [[-2.0, 0.0, 0.0, 8.0]]
nwell = [[28.0, -2.0, 42.0, 10.0]]

[expect]
ok = true
messages = ["no N+ Activ in the p-well"]
