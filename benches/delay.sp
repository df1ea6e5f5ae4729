Comparator: delay of 24 decisions at 5 mV of overdrive, five of each sign at a time, then a 5 mV decision of each sign right after one of 100 mV of the other, 5 fF on each output

.param vcm=0.95
xdut inp inn clk ibias outp outn vdd 0 comparator
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vclk clk 0 PULSE(0 {vdd} 1n 30p 30p 0.97n 2n)
cloadp outp 0 5f
cloadn outn 0 5f

* INPUTS
* INP - INN by cycle, each value taken at the CLK fall before its cycle (at 2 ns times the cycles before it) and split
* evenly about vcm: +5 mV in cycles 1 to 5 and 11 to 15, -5 mV in 6 to 10 and 16 to 20, then +100, -5, -100 and
* +5 mV in cycles 21 to 24. Cycles 21 and 23 are decided but not timed (--untimed in the bench's post).
vcm cm 0 {vcm}
vdiffp inp cm PWL(0 0.0025 10n 0.0025 10.03n -0.0025 20n -0.0025 20.03n 0.0025 30n 0.0025 30.03n -0.0025
+ 40n -0.0025 40.03n 0.05 42n 0.05 42.03n -0.0025 44n -0.0025 44.03n -0.05 46n -0.05 46.03n 0.0025)
vdiffn inn cm PWL(0 -0.0025 10n -0.0025 10.03n 0.0025 20n 0.0025 20.03n -0.0025 30n -0.0025 30.03n 0.0025
+ 40n 0.0025 40.03n -0.05 42n -0.05 42.03n 0.0025 44n 0.0025 44.03n 0.05 46n 0.05 46.03n -0.0025)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 50n 0 5p
wrdata waves.txt v(clk) v(outp) v(outn) v(xdut.xlatch.sa) v(xdut.xlatch.sb) i(vdd) i(vclk)
.endc
.end
