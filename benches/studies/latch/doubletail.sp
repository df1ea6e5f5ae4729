* Double-tail latch: an input stage clocked by CLK whose drains DA and DB reset high, and a cross-coupled
* stage whose PMOS tail is clocked by CLKB, an inverter of CLK inside the block. DA and DB hold both
* outputs low in reset through the NMOS switches and release the side whose input is higher first.
.subckt latch_doubletail vdd vss clk inp inn sa sb
xclkb_n clkb clk vss vss sg13_lv_nmos w={w_ckn} l=0.13u ng=1
xclkb_p clkb clk vdd vdd sg13_lv_pmos w={w_ckp} l=0.13u ng=1

* INPUT STAGE
xin_a da inp tail vss sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
xin_b db inn tail vss sg13_lv_nmos w={w_in} l={l_in} ng={ng_in}
xtail tail clk vss vss sg13_lv_nmos w={w_tail} l=0.13u ng={ng_tail}
xreset_a da clk vdd vdd sg13_lv_pmos w={w_rst} l=0.13u ng=1
xreset_b db clk vdd vdd sg13_lv_pmos w={w_rst} l=0.13u ng=1

* LATCH STAGE
xtail2 top clkb vdd vdd sg13_lv_pmos w={w_tail2} l=0.13u ng={ng_tail2}
xcrossp_a sa sb top vdd sg13_lv_pmos w={w_xp} l=0.13u ng={ng_xp}
xcrossp_b sb sa top vdd sg13_lv_pmos w={w_xp} l=0.13u ng={ng_xp}
xcross_a sa sb vss vss sg13_lv_nmos w={w_x} l=0.13u ng={ng_x}
xcross_b sb sa vss vss sg13_lv_nmos w={w_x} l=0.13u ng={ng_x}
xswitch_a sa da vss vss sg13_lv_nmos w={w_sw} l=0.13u ng=1
xswitch_b sb db vss vss sg13_lv_nmos w={w_sw} l=0.13u ng=1
.ends latch_doubletail
