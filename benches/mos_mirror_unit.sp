MosMirror unit, reference drain held at the output's Vds, gate swept to 10 uA of reference current
xdut ref_drain gate out 0 mos_mirror_unit
vgate gate 0 0.3
vref_drain ref_drain 0 {vds}
vout out 0 {vds}

* The sweep stands in for the bias servo, which holds the reference drain at the tail's Vds and
* sets the gate where the reference sinks IBIAS.
.control
dc vgate 0.1 0.6 0.5m
let iref_a = -i(vref_drain)
let iout_a = -i(vout)
meas dc vgs find v(gate) when iref_a = 10e-6
meas dc iout_at find iout_a when iref_a = 10e-6
let iout_ua = 1e6 * iout_at
let ratio_error_pct = 100 * (iout_at / 10e-6 - 1)
print iout_ua ratio_error_pct vgs
.endc
.end
