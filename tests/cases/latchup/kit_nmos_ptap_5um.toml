description = "Kit nmos with a ptap1 whose Activ ends 5 um left of the nmos Activ"

[kit]
nmos = { w = "2u", l = "1u", ng = "2" }
ptap_gap_um = 5.0

[expect]
ok = true
