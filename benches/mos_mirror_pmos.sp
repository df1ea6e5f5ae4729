MosMirror PMOS, reference drain held at the output's Vsd, gate swept to 10 uA of reference current
xdut ref_drain gate out vdd mos_mirror_pmos
vsupply vdd 0 {vdd}
vgate gate vdd -0.3
vref_drain ref_drain 0 {vdd - vsd}
vout out 0 {vdd - vsd}

* The sweep stands in for a servo, which holds the reference drain at the output's Vsd and sets
* the gate where the reference sources 10 uA.
.control
dc vgate -0.9 -0.1 0.5m
let iref_a = i(vref_drain)
let iout_a = i(vout)
let vsg_v = v(vdd) - v(gate)
meas dc vsg find vsg_v when iref_a = 10e-6
meas dc iout_at find iout_a when iref_a = 10e-6
let iout_ua = 1e6 * iout_at
let ratio_error_pct = 100 * (iout_at / 10e-6 - 1)
print iout_ua ratio_error_pct vsg
.endc
.end
