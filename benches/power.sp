Comparator: power over 32 alternating decisions at 5 mV of overdrive, 5 fF on each output

.param vcm=0.95
xdut inp inn clk ibias outp outn vdd 0 comparator
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vclk clk 0 PULSE(0 {vdd} 1n 30p 30p 0.97n 2n)
cloadp outp 0 5f
cloadn outn 0 5f

* INPUTS
* INP - INN alternates between +5 mV and -5 mV about vcm, changed at each CLK fall
vcm cm 0 {vcm}
vdiffp inp cm PULSE(0.0025 -0.0025 2n 30p 30p 1.97n 4n)
vdiffn inn cm PULSE(-0.0025 0.0025 2n 30p 30p 1.97n 4n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 66n 0 5p
wrdata waves.txt v(clk) v(outp) v(outn) v(xdut.xlatch.sa) v(xdut.xlatch.sb) i(vdd) i(vclk)
.endc
.end
