Latch and buffer: delay of 20 decisions with 30 mV at the latch input, 5 fF on each output

xdut inp inn clk outp outn vdd 0 latch_buffer
vdd vdd 0 {vdd}
vclk clk 0 PULSE(0 {vdd} 1n 30p 30p 0.97n 2n)
cloadp outp 0 5f
cloadn outn 0 5f

* PREAMPLIFIER STAND-IN
* The latch inputs sit behind the preamplifier's 8.5 kohm loads at VDD - 0.20 V, the lowest output level
* the preamplifier gives, 15 mV either side by each decision's sign (+ + - - + - + + + - - - + - - + + - + -),
* switched at each CLK fall.
vcm cm 0 {vdd - 0.20}
vdiffp inp_src cm PWL(0 +0.015 2e-09 +0.015 2.03e-09 +0.015 4e-09 +0.015 4.03e-09 -0.015 6e-09 -0.015 6.03e-09 -0.015 8e-09 -0.015 8.03e-09 +0.015 1e-08 +0.015 1.003e-08 -0.015 1.2e-08 -0.015 1.203e-08 +0.015 1.4e-08 +0.015 1.403e-08 +0.015 1.6e-08 +0.015 1.603e-08 +0.015 1.8e-08 +0.015 1.803e-08 -0.015 2e-08 -0.015 2.003e-08 -0.015 2.2e-08 -0.015 2.203e-08 -0.015 2.4e-08 -0.015 2.403e-08 +0.015 2.6e-08 +0.015 2.603e-08 -0.015 2.8e-08 -0.015 2.803e-08 -0.015 3e-08 -0.015 3.003e-08 +0.015 3.2e-08 +0.015 3.203e-08 +0.015 3.4e-08 +0.015 3.403e-08 -0.015 3.6e-08 -0.015 3.603e-08 +0.015 3.8e-08 +0.015 3.803e-08 -0.015)
vdiffn inn_src cm PWL(0 -0.015 2e-09 -0.015 2.03e-09 -0.015 4e-09 -0.015 4.03e-09 +0.015 6e-09 +0.015 6.03e-09 +0.015 8e-09 +0.015 8.03e-09 -0.015 1e-08 -0.015 1.003e-08 +0.015 1.2e-08 +0.015 1.203e-08 -0.015 1.4e-08 -0.015 1.403e-08 -0.015 1.6e-08 -0.015 1.603e-08 -0.015 1.8e-08 -0.015 1.803e-08 +0.015 2e-08 +0.015 2.003e-08 +0.015 2.2e-08 +0.015 2.203e-08 +0.015 2.4e-08 +0.015 2.403e-08 -0.015 2.6e-08 -0.015 2.603e-08 +0.015 2.8e-08 +0.015 2.803e-08 +0.015 3e-08 +0.015 3.003e-08 -0.015 3.2e-08 -0.015 3.203e-08 -0.015 3.4e-08 -0.015 3.403e-08 +0.015 3.6e-08 +0.015 3.603e-08 -0.015 3.8e-08 -0.015 3.803e-08 +0.015)
rinp inp_src inp 8.5k
rinn inn_src inn 8.5k

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 42n 0 5p
wrdata waves.txt v(clk) v(outp) v(outn) v(xdut.sa) v(xdut.sb) i(vdd) i(vclk)
.endc
.end
