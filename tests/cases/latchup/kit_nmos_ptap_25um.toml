description = "Kit nmos with a ptap1 whose Activ ends 25 um left of the nmos Activ"

[kit]
nmos = { w = "2u", l = "1u", ng = "2" }
ptap_gap_um = 25.0

[expect]
ok = false
messages = ["from the nearest pSD tie, limit 20 um"]
