description = "The bent pair with 4 um cut out of the shield under the middle segment of P"

[[route]]
name = "pair"
p_nm = [[-700, 0], [-700, 10000], [-5700, 10000], [-5700, 20000]]

[[cut]]
layer = "Metal3"
box_nm = [-5900, 9000, -1900, 9600]

[expect]
ok = false
lengths_nm = { pair = { P = 25000, N = 25000 } }
unshielded = { pair = 1 }
messages = ["half P: no shield at the gap from (-5.900, 9.499) to (-1.900, 9.500) um, 4000.0 nm"]
