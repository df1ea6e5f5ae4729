Comparator: delay of 20 decisions at 5 mV of overdrive, held five decisions of each sign at a time, 5 fF on each output

.param vcm=0.95
xdut inp inn clk ibias outp outn vdd 0 comparator
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vclk clk 0 PULSE(0 {vdd} 1n 30p 30p 0.97n 2n)
cloadp outp 0 5f
cloadn outn 0 5f

* INPUTS
* INP - INN is +5 mV or -5 mV about vcm by each decision's sign (+ + + + + - - - - - + + + + + - - - - -), changed at the CLK falls at 10 ns, 20 ns and 30 ns
vcm cm 0 {vcm}
vdiffp inp cm PULSE(0.0025 -0.0025 10n 30p 30p 9.97n 20n)
vdiffn inn cm PULSE(-0.0025 0.0025 10n 30p 30p 9.97n 20n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 42n 0 5p
wrdata waves.txt v(clk) v(outp) v(outn) v(xdut.xlatch.sa) v(xdut.xlatch.sb) i(vdd) i(vclk)
.endc
.end
