Vbe of one npn13G2 unit at 5 uA across the ladder taps

.lib @MODELS@/cornerHBT.lib @CORNER@
.temp @TEMP@

* ONE UNIT, EMITTER FED FROM AN IDEAL TAIL SHARE
VB b 0 0.95
VC c 0 0.9
XQ c b e 0 npn13G2 Nx=1 le=0.9u we=0.07u
IE e 0 5u

* TAPS 0.83 V TO 1.07 V IN 40 MV STEPS
.control
dc VB 0.83 1.0701 0.04
let vbe = v(b) - v(e)
let headroom = v(e)
let ic_ua = -i(vc) * 1e6
print v(b) vbe headroom ic_ua
.endc
.end
