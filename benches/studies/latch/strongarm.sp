* StrongARM latch: input pair into the sources of a cross-coupled NMOS pair under a cross-coupled
* PMOS pair, PMOS reset on the sensing and the internal nodes, clocked tail
.subckt latch_strongarm vdd vss clk inp inn sa sb
xin_a pa inp tail vss sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
xin_b pb inn tail vss sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
xcross_a sa sb pa vss sg13_lv_nmos w={w_x} l={l_x} ng={ng_x}
xcross_b sb sa pb vss sg13_lv_nmos w={w_x} l={l_x} ng={ng_x}
xcrossp_a sa sb vdd vdd sg13_lv_pmos w={w_xp} l=0.13u ng={ng_xp}
xcrossp_b sb sa vdd vdd sg13_lv_pmos w={w_xp} l=0.13u ng={ng_xp}
xtail tail clk vss vss sg13_lv_nmos w={w_tail} l=0.13u ng={ng_tail}

* RESET
xreset_a sa clk vdd vdd sg13_lv_pmos w={w_rst} l=0.13u ng=1
xreset_b sb clk vdd vdd sg13_lv_pmos w={w_rst} l=0.13u ng=1
xreset_pa pa clk vdd vdd sg13_lv_pmos w={w_rst_p} l=0.13u ng=1
xreset_pb pb clk vdd vdd sg13_lv_pmos w={w_rst_p} l=0.13u ng=1
.ends latch_strongarm
