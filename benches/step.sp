Comparator: 5 mV decisions of each sign right after 100, 50, 20 and 5 mV of the other sign, 5 fF on each output

.param vcm=0.95
xdut inp inn clk ibias outp outn vdd 0 comparator
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vclk clk 0 PULSE(0 {vdd} 1n 30p 30p 0.97n 2n)
cloadp outp 0 5f
cloadn outn 0 5f

* INPUTS
* INP - INN by cycle, each value taken at the CLK fall before its cycle (at 2 ns times the cycles before it) and split
* evenly about vcm: +100, -5, +50, -5, +20, -5, +5, -5, -100, +5, -50, +5, -20, +5, -5, +5 mV
vcm cm 0 {vcm}
vdiffp inp cm PWL(0 0.05 2n 0.05 2.03n -0.0025 4n -0.0025 4.03n 0.025 6n 0.025 6.03n -0.0025
+ 8n -0.0025 8.03n 0.01 10n 0.01 10.03n -0.0025 12n -0.0025 12.03n 0.0025 14n 0.0025 14.03n -0.0025
+ 16n -0.0025 16.03n -0.05 18n -0.05 18.03n 0.0025 20n 0.0025 20.03n -0.025 22n -0.025 22.03n 0.0025
+ 24n 0.0025 24.03n -0.01 26n -0.01 26.03n 0.0025 28n 0.0025 28.03n -0.0025 30n -0.0025 30.03n 0.0025)
vdiffn inn cm PWL(0 -0.05 2n -0.05 2.03n 0.0025 4n 0.0025 4.03n -0.025 6n -0.025 6.03n 0.0025
+ 8n 0.0025 8.03n -0.01 10n -0.01 10.03n 0.0025 12n 0.0025 12.03n -0.0025 14n -0.0025 14.03n 0.0025
+ 16n 0.0025 16.03n 0.05 18n 0.05 18.03n -0.0025 20n -0.0025 20.03n 0.025 22n 0.025 22.03n -0.0025
+ 24n -0.0025 24.03n 0.01 26n 0.01 26.03n -0.0025 28n -0.0025 28.03n 0.0025 30n 0.0025 30.03n -0.0025)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 34n 0 5p
wrdata waves.txt v(clk) v(outp) v(outn)
.endc
.end
