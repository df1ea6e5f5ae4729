Preamplifier: differential gain, bandwidth, tail current, output headroom and power with the latch and buffer as its load

.param vcm=0.95
xdut inp inn outp outn ibias vddp 0 preamp
xload outp outn clk latp latn vddl 0 latch_buffer
vddp vddp 0 {vdd}
vddl vddl 0 {vdd}
vbias vbias 0 {vdd}
ibias vbias ibias 10u
vclk clk 0 0
clatp latp 0 5f
clatn latn 0 5f
vinp inp 0 DC {vcm} AC 0.5
vinn inn 0 DC {vcm} AC -0.5

.control
op
let tail_ua = -(i(vddp) + i(vinp) + i(vinn)) * 1e6
let power_uw = -(i(vddp) + i(vbias)) * v(vddp) * 1e6
let headroom_mv = ((v(outp) + v(outn)) / 2 - (v(vddp) - 0.2)) * 1e3
print tail_ua power_uw headroom_mv
ac dec 40 1e6 1e11
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1e6
let corner = gain_db - 3
meas ac f3db when gain=corner fall=1
let f3db_mhz = f3db / 1e6
print f3db_mhz
.endc
.end
