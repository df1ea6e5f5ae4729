Latch pair regeneration time constant: 150 uA a side, 6 fF on each output, released from a 1 mV imbalance

xdut a b s s 0 latch_pair_nmos
itail s 0 300u
ia vdd a 150u
ib vdd b 150u
vdd vdd 0 {vdd}
cloada a 0 6f
cloadb b 0 6f
.ic v(a)={0.5 * vdd + 0.0005} v(b)={0.5 * vdd - 0.0005}

* The source current and the load are those of the StrongARM's sensing nodes during regeneration in the
* latch study (s5 at typical): about 150 uA through each cross-coupled side and about 10 fF on each node,
* of which the pair itself holds about 4 fF.
.control
tran 0.1p 200p
let gap = abs(v(a) - v(b))
meas tran gap_low when gap = 0.002 rise = 1
meas tran gap_high when gap = 0.016 rise = 1
let tau_ps = (gap_high - gap_low) / ln(8) * 1e12
print tau_ps
.endc
.end
