* Self-biased differential amplifier for a latch whose outputs reset low, and one inverter. While both
* latch nodes sit low in reset, the series PMOS pair from VDD to the PMOS tail's drain holds that node
* high, which pulls the amplifier's output high and the buffer's output low. The amplifier's output
* falls when its non-inverting input rises, so one inverter gives an output that rises.
.subckt buffer_low vdd vss inplus inminus ra rb out
xn_plus amp inplus tn vss sg13_lv_nmos w={w_bn} l=0.13u ng={ng_bn}
xn_minus bias inminus tn vss sg13_lv_nmos w={w_bn} l=0.13u ng={ng_bn}
xp_plus amp inplus tp vdd sg13_lv_pmos w={w_bp} l=0.13u ng={ng_bp}
xp_minus bias inminus tp vdd sg13_lv_pmos w={w_bp} l=0.13u ng={ng_bp}
xn_tail tn bias vss vss sg13_lv_nmos w={w_bnt} l=0.13u ng={ng_bnt}
xp_tail tp bias vdd vdd sg13_lv_pmos w={w_bpt} l=0.13u ng={ng_bpt}

* RESET
xhold_a hold ra vdd vdd sg13_lv_pmos w={w_hold} l=0.13u ng=1
xhold_b tp rb hold vdd sg13_lv_pmos w={w_hold} l=0.13u ng=1

* INVERTER
xin out amp vss vss sg13_lv_nmos w={w_i2n} l=0.13u ng=1
xip out amp vdd vdd sg13_lv_pmos w={w_i2p} l=0.13u ng=1
.ends buffer_low
