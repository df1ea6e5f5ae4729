description = "A tie ring stated without its outer box around a guarded box that crosses the ring's right side"

[[ring]]
name = "T"
kind = "tie"
net = "VSS"
guarded_um = [0.0, 0.0, 10.0, 8.0]
label_on = "Metal2"
stated_guarded_um = [0.0, 0.0, 12.0, 8.0]
state_outer = false

[expect]
ok = false
layers = { T = { ptap = [1, 1], Metal1 = [1, 0] } }
messages = ["ptap (Activ 1/0 under pSD 14/0): the hole does not enclose the guarded box",
            "Metal1 8/0: 1 polygon with 0 holes"]
