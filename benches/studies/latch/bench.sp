Latch and buffer study: @CANDIDATE@ latch, self-biased buffers, 5 fF loads, a decision every 2 ns

@SEED@
.lib @MODELS@/cornerMOSlv.lib @CORNER@
.temp @TEMP@
.include @HERE@/@CANDIDATE@.sp
.include @HERE@/@BUFFER@.sp
@PARAMS@

vdd vdd 0 @VDD@
vclk clk 0 PULSE(0 @VDD@ 1n 30p 30p 0.97n 2n)

* PREAMPLIFIER STAND-IN
* Each latch input sits behind 8.5 kohm at the common mode, half the cycle's difference to each side, changed
* at each CLK fall.
vinp inp_src 0 PWL(@PWL_P@)
vinn inn_src 0 PWL(@PWL_N@)
rinp inp_src lip 8.5k
rinn inn_src lin 8.5k

xlatch vdd 0 clk lip lin sa sb latch_@CANDIDATE@
@BUFFERS@
cloadp outp 0 5f
cloadn outn 0 5f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p @STOP@ 0 @STEP@
@CHECKS@
wrdata waves.txt v(clk) v(outp) v(outn) v(sa) v(sb) v(lip) v(lin) v(xlatch.pa) v(xlatch.pb) v(xbufp.bias) v(xbufp.amp) v(xbufn.bias) v(xbufn.amp) v(xbufp.mid) v(xbufn.mid) i(vdd) i(vclk)
.endc
.end
