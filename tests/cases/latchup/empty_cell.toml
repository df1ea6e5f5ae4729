description = "A cell with nothing drawn"

[expect]
ok = true
messages = ["no N+ Activ in the p-well"]
