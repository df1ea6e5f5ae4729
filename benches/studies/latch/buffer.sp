* Self-biased differential amplifier (complementary pairs, both tails driven from the bias node) and an
* inverter pair. While both latch nodes sit high in reset, the series pair from the NMOS tail's drain
* to VSS holds the tail node low, so the amplifier's output and its bias node start every decision low
* without a second clock.
.subckt buffer vdd vss inplus inminus ra rb out
xn_plus bias inplus tn vss sg13_lv_nmos w={w_bn} l=0.13u ng={ng_bn}
xn_minus amp inminus tn vss sg13_lv_nmos w={w_bn} l=0.13u ng={ng_bn}
xp_plus bias inplus tp vdd sg13_lv_pmos w={w_bp} l=0.13u ng={ng_bp}
xp_minus amp inminus tp vdd sg13_lv_pmos w={w_bp} l=0.13u ng={ng_bp}
xn_tail tn bias vss vss sg13_lv_nmos w={w_bnt} l=0.13u ng={ng_bnt}
xp_tail tp bias vdd vdd sg13_lv_pmos w={w_bpt} l=0.13u ng={ng_bpt}

* RESET
xhold_a tn ra hold vss sg13_lv_nmos w={w_hold} l=0.13u ng=1
xhold_b hold rb vss vss sg13_lv_nmos w={w_hold} l=0.13u ng=1

* INVERTER PAIR
xi1n mid amp vss vss sg13_lv_nmos w={w_i1n} l=0.13u ng=1
xi1p mid amp vdd vdd sg13_lv_pmos w={w_i1p} l=0.13u ng=1
xi2n out mid vss vss sg13_lv_nmos w={w_i2n} l=0.13u ng=1
xi2p out mid vdd vdd sg13_lv_pmos w={w_i2p} l=0.13u ng=1
.ends buffer
