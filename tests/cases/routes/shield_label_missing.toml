description = "The bent pair checked against a shield label GND that is not drawn"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 20000]]
statement = { shield = "GND" }

[expect]
ok = false
messages = ["shield: no label GND on Metal1 to Metal5", "half P: no shield at the gap", "half N: no shield at the gap"]
