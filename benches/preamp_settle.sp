Preamplifier: settling 1 ns after a 29 mV input step during reset, with the latch and buffer as its load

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

* INPUT STEP
* From -24 mV to +5 mV at 2 ns in 10 ps, half on each side of the common mode
vinp inp 0 PWL(0 {vcm - 0.012} 2n {vcm - 0.012} 2.01n {vcm + 0.0025})
vinn inn 0 PWL(0 {vcm + 0.012} 2n {vcm + 0.012} 2.01n {vcm - 0.0025})

.control
tran 1p 10n 0 5p
let out = v(outp) - v(outn)
meas tran before find out at=1.99n
meas tran after find out at=3.01n
meas tran final find out at=10n
let gain = (final - before) / 0.029
let settle_mv = abs(after - final) / gain * 1000
print gain settle_mv
.endc
.end
