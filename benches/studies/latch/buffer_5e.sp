* Self-biased differential amplifier of candidate 5e, driving the output itself. While both latch nodes sit
* high in reset, one series pair holds the NMOS tail's drain low and another holds the output low.
.subckt buffer_5e vdd vss inplus inminus ra rb out
xn_plus bias inplus tn vss sg13_lv_nmos w={w_bn} l=0.13u ng={ng_bn}
xn_minus out inminus tn vss sg13_lv_nmos w={w_bn} l=0.13u ng={ng_bn}
xp_plus bias inplus tp vdd sg13_lv_pmos w={w_bp} l=0.13u ng={ng_bp}
xp_minus out inminus tp vdd sg13_lv_pmos w={w_bp} l=0.13u ng={ng_bp}
xn_tail tn bias vss vss sg13_lv_nmos w={w_bnt} l=0.13u ng={ng_bnt}
xp_tail tp bias vdd vdd sg13_lv_pmos w={w_bpt} l=0.13u ng={ng_bpt}

* RESET
xhold_a tn ra hold vss sg13_lv_nmos w={w_hold} l=0.13u ng=1
xhold_b hold rb vss vss sg13_lv_nmos w={w_hold} l=0.13u ng=1
xclear_a out ra clear vss sg13_lv_nmos w={w_hold} l=0.13u ng=1
xclear_b clear rb vss vss sg13_lv_nmos w={w_hold} l=0.13u ng=1

* WIRING MODEL
cbias bias vss {cw}
ctn tn vss {cw}
ctp tp vss {cw}
chold hold vss {cw}
cclear clear vss {cw}
.ends buffer_5e
