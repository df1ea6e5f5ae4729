* A stand-in comparator for the delay and step benches: it decides the sign of INP - INN - vth while CLK is high,
* with no memory, its latch nodes and its outputs settling with time constants of 200 ps and 25 ps. The latch nodes
* are named xlatch_sa and xlatch_sb, as in the extracted block.
.subckt comparator inp inn clk ibias outp outn vdd vss
rbias ibias vss 10k
bsa sa_drive vss V = v(clk) > v(vdd) / 2 ? (v(inp) - v(inn) > vth ? v(vdd) : 0) : v(vdd)
bsb sb_drive vss V = v(clk) > v(vdd) / 2 ? (v(inp) - v(inn) > vth ? 0 : v(vdd)) : v(vdd)
rsa sa_drive xlatch_sa 1k
csa xlatch_sa vss 200f
rsb sb_drive xlatch_sb 1k
csb xlatch_sb vss 200f
bop outp_drive vss V = v(vdd) - v(xlatch_sb)
bon outn_drive vss V = v(vdd) - v(xlatch_sa)
rop outp_drive outp 1k
con outp vss 20f
ron outn_drive outn 1k
coff outn vss 20f
.ends comparator
