* Buffer C of buffer.sp on the compact layout's wiring model, cw on every inner node
.subckt buffer_w vdd vss inplus inminus ra rb out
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

* WIRING MODEL
cbias bias vss {cw}
camp amp vss {cw}
ctn tn vss {cw}
ctp tp vss {cw}
chold hold vss {cw}
cmid mid vss {cw}
.ends buffer_w
