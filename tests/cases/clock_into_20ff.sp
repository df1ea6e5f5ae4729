Clock into a known 20 fF at 1.32 V, 20 cycles at 500 MHz

vdd vdd 0 1.32
vclk clk 0 PULSE(0 1.32 1n 30p 30p 0.97n 2n)
cload clk 0 20f
* Each output crosses half the supply a while after each rise and falls in reset, so that the delay reading has
* something to time; the power reading comes from the clock source alone.
voutp outp 0 PULSE(0 1.32 1.2n 30p 30p 0.85n 2n)
voutn outn 0 0
rsa sa 0 1k
vsa sa 0 1.32
vsb sb 0 PULSE(1.32 0 1.1n 100p 100p 0.7n 2n)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 42n 0 5p
wrdata waves.txt v(clk) v(outp) v(outn) v(sa) v(sb) i(vdd) i(vclk)
.endc
.end
