Latch pair small signal: gm of one side from the operating point, and the node capacitance from a differential AC drive

xdut a b s s 0 latch_pair_nmos
itail s 0 300u
va a 0 dc {0.5 * vdd} ac 0.5
vb b 0 dc {0.5 * vdd} ac 0.5 180
cloada a 0 6f
cloadb b 0 6f

.control
op
let gm_side = @n.xdut.xa1.nsg13_lv_nmos[gm] + @n.xdut.xa2.nsg13_lv_nmos[gm]
print gm_side
ac lin 1 1e9 1e9
let admittance = -i(va) / v(a)
let c_node = imag(admittance) / (2 * pi * 1e9)
print c_node
.endc
.end
