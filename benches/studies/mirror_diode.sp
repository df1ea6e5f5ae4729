MosMirror tail diode-connected, IOUT / IREF against 4 as the output's Vds moves

.lib @MODELS@/cornerMOSlv.lib @CORNER@
.temp @TEMP@
.include @ROOT@/cells/mos_mirror_tail.spice

* GATE TIED TO IREF, 10 UA IN
xdut ref ref out 0 mos_mirror_tail
iref 0 ref 10u
vout out 0 0.16

.control
dc vout 0.16 0.3 0.14
let ratio_error_pct = 100 * (-i(vout) / 10e-6 / 4 - 1)
print v(out) ratio_error_pct v(ref)
.endc
.end
