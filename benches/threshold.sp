Comparator: decisions at a stated input sequence, one input a clock cycle, 5 fF on each output

* gilvar.threshold writes the header, netlist, stimulus and stop time into each copy of this deck
.include HEADER
.include NETLIST
xdut inp inn clk ibias outp outn vdd 0 comparator
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vclk clk 0 PULSE(0 {vdd} 1n 30p 30p 0.97n 2n)
cloadp outp 0 5f
cloadn outn 0 5f

* INPUTS
* INP - INN takes each cycle's value at the CLK fall before it, split evenly about vcm
vcm cm 0 {vcm}
vdiffp inp cm PWL(PLUS)
vdiffn inn cm PWL(MINUS)

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p STOP 0 5p
wrdata waves.txt v(clk) v(outp) v(outn) i(vdd) i(vclk)
.endc
.end
