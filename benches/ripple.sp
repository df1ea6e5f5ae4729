Comparator: 32 decisions at +2 mV and -2 mV alternating, with 30 mV peak to peak of 100 MHz ripple on VDD

.param vcm=0.95 ripple_deg=0
xdut inp inn clk ibias outp outn vdd 0 comparator
* The ripple's period, 10 ns, is five clock periods, so each start phase meets five phases of the clock; two
* start phases 36 degrees apart meet ten (design review DR7).
vdd vdd 0 SIN({vdd} 0.015 100e6 0 0 {ripple_deg})
ibias vdd ibias 10u
vclk clk 0 PULSE(0 {vdd} 1n 30p 30p 0.97n 2n)
cloadp outp 0 5f
cloadn outn 0 5f

* INPUTS
* INP - INN alternates between +2 mV and -2 mV about vcm, changed at each CLK fall
vcm cm 0 {vcm}
vdiffp inp cm PULSE(0.001 -0.001 2n 30p 30p 1.97n 4n)
vdiffn inn cm PULSE(-0.001 0.001 2n 30p 30p 1.97n 4n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 66n 0 5p
wrdata waves.txt v(clk) v(outp) v(outn)
.endc
.end
