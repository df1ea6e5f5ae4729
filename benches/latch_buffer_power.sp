Latch and buffer: power over 32 alternating decisions with 30 mV at the latch input, 5 fF on each output

xdut inp inn clk outp outn vdd 0 latch_buffer
vdd vdd 0 {vdd}
vclk clk 0 PULSE(0 {vdd} 1n 30p 30p 0.97n 2n)
cloadp outp 0 5f
cloadn outn 0 5f

* PREAMPLIFIER STAND-IN
* The latch inputs sit behind the preamplifier's 8.5 kohm loads at VDD - 0.20 V, the lowest output level
* the preamplifier gives, 15 mV either side the sign changing at every CLK fall (+ - + - ...).
vcm cm 0 {vdd - 0.20}
vdiffp inp_src cm PULSE(0.015 -0.015 2n 30p 30p 1.97n 4n)
vdiffn inn_src cm PULSE(-0.015 0.015 2n 30p 30p 1.97n 4n)
rinp inp_src inp 8.5k
rinn inn_src inn 8.5k

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 66n 0 5p
wrdata waves.txt v(clk) v(outp) v(outn) v(xdut.sa) v(xdut.sb) i(vdd) i(vclk)
.endc
.end
