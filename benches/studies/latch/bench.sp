Latch and buffer study: @CANDIDATE@ latch, self-biased buffers, 5 fF loads, 20 decisions at 500 MHz

.lib @MODELS@/cornerMOSlv.lib @CORNER@
.temp @TEMP@
.include @HERE@/@CANDIDATE@.sp
.include @HERE@/buffer.sp
@PARAMS@

vdd vdd 0 @VDD@
vclk clk 0 PULSE(0 @VDD@ 1n 30p 30p 0.97n 2n)

* PREAMPLIFIER STAND-IN
* Each latch input sits behind 8.5 kohm at VDD - 0.17 V, +-14 mV by the cycle's sign, changed at each CLK fall.
vinp inp_src 0 PWL(@PWL_P@)
vinn inn_src 0 PWL(@PWL_N@)
rinp inp_src lip 8.5k
rinn inn_src lin 8.5k

xlatch vdd 0 clk lip lin sa sb latch_@CANDIDATE@
xbufp vdd 0 sb sa sa sb outp buffer
xbufn vdd 0 sa sb sb sa outn buffer
cloadp outp 0 5f
cloadn outn 0 5f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p 42n 0 @STEP@

* SECOND READING OF THE FIRST DECISION (SIGN +) AND OF THE POWER, BY NGSPICE'S OWN MEASURE
let gap = abs(v(sa) - v(sb))
let clock_out = (-i(vclk) + abs(i(vclk))) / 2
meas tran clock_rise when v(clk) = @HALF@ rise = 1
meas tran outp_rise when v(outp) = @HALF@ rise = 1
meas tran gap_low when gap = @GAP_LOW@ rise = 1
meas tran gap_high when gap = @GAP_HIGH@ rise = 1
meas tran supply_mean avg i(vdd) from = clock_rise to = @END@
meas tran clock_charge integ clock_out from = clock_rise to = @END@
let check_delay_ps = (outp_rise - clock_rise) * 1e12
let check_tau_ps = (gap_high - gap_low) / ln(8) * 1e12
let check_power_uw = (-supply_mean * @VDD@ + @VDD@ * clock_charge / 20 * 500e6) * 1e6
print check_delay_ps check_tau_ps check_power_uw
wrdata waves.txt v(clk) v(outp) v(outn) v(sa) v(sb) v(lip) v(lin) v(xlatch.pa) v(xlatch.pb) v(xbufp.bias) v(xbufp.amp) v(xbufn.bias) v(xbufn.amp) v(xbufp.mid) v(xbufn.mid) i(vdd) i(vclk)
.endc
.end
