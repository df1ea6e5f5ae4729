* Latch of the single-clock comparator: input pair into the sources of a cross-coupled NMOS pair,
* PMOS reset and an equalising switch on the sensing nodes, clocked tail
.subckt latch_thesis vdd vss clk inp inn sa sb
xin_a pa inp tail vss sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
xin_b pb inn tail vss sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
xcross_a sa sb pa vss sg13_lv_nmos w={w_x} l={l_x} ng={ng_x}
xcross_b sb sa pb vss sg13_lv_nmos w={w_x} l={l_x} ng={ng_x}
xtail tail clk vss vss sg13_lv_nmos w={w_tail} l=0.13u ng={ng_tail}

* RESET
xreset_a sa clk vdd vdd sg13_lv_pmos w={w_rst} l=0.13u ng=1
xreset_b sb clk vdd vdd sg13_lv_pmos w={w_rst} l=0.13u ng=1
xequal sa clk sb vdd sg13_lv_pmos w={w_eq} l=0.13u ng=1
xreset_pa pa clk vdd vdd sg13_lv_pmos w={w_rst_p} l=0.13u ng=1
xreset_pb pb clk vdd vdd sg13_lv_pmos w={w_rst_p} l=0.13u ng=1
.ends latch_thesis
