Comparator: the preamplifier's differential gain inside the block, probed at its outputs, with CLK low

.param vcm=0.95
xdut inp inn clk ibias outp outn vdd 0 comparator
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vclk clk 0 0
cloadp outp 0 5f
cloadn outn 0 5f
vinp inp 0 DC {vcm} AC 0.5
vinn inn 0 DC {vcm} AC -0.5

.control
op
let power_uw = -i(vdd) * v(vdd) * 1e6
print power_uw
ac dec 40 1e6 1e11
let gain = db(v(xdut.p) - v(xdut.n))
meas ac gain_db find gain at=1e6
let corner = gain_db - 3
meas ac f3db when gain=corner fall=1
let f3db_mhz = f3db / 1e6
print f3db_mhz
.endc
.end
