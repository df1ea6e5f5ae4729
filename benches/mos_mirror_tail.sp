MosMirror tail, 10 uA into IREF, output held at vds
xdut ref_drain out 0 mos_mirror_tail
iref 0 ref_in 10u
vref_sense ref_in ref_drain 0
vout out 0 {vds}
.op

.control
run
let iref_a = i(vref_sense)
let iout_a = -i(vout)
let iout_ua = 1e6 * iout_a
let ratio_error_pct = 100 * (iout_a / iref_a / 4 - 1)
print iout_ua ratio_error_pct
.endc
.end
