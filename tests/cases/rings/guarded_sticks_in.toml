description = "A tie ring stated around a guarded box that reaches 0.2 um into the ring's right side"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
stated_guarded_um = [0.0, 0.0, 11.2, 8.0]

[expect]
ok = false
layers = { T = { ptap = [1, 1], Metal1 = [1, 1] } }
messages = ["ptap (Activ 1/0 under pSD 14/0): the hole does not enclose the guarded box"]
