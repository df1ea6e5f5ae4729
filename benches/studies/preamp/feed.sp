* Preamplifier with PMOS feed sources on its collectors, for the feed study. The tail is a diode-connected
* NMOS mirror from IBIAS; a replica unit of it draws the feed mirror's reference, so the feeds track the tail.
* cw stands for the outputs' wiring.
.subckt preamp_feed inp inn outp outn ibias vdd vss
* PAIR
xa1 outn inp e vss npn13G2 Nx=1 le=0.9u we=0.07u m={units}
xb1 outp inn e vss npn13G2 Nx=1 le=0.9u we=0.07u m={units}
* LOADS, two rppd segments a side
xla1 vdd la vss rppd w=0.5u l={lseg}
xla2 la outn vss rppd w=0.5u l={lseg}
xlb1 vdd lb vss rppd w=0.5u l={lseg}
xlb2 lb outp vss rppd w=0.5u l={lseg}
* TAIL
xref ibias ibias vss vss sg13_lv_nmos w={tw} l={tl} ng=2 m=2
xtail e ibias vss vss sg13_lv_nmos w={tw} l={tl} ng=2 m={tail_units}
* FEEDS
xrep fref ibias vss vss sg13_lv_nmos w={tw} l={tl} ng=2 m={replica_units}
xfref fref fref vdd vdd sg13_lv_pmos w={wfref} l={lfeed} ng={fng}
vfa vdd fsa 0
xfa outn fref fsa vdd sg13_lv_pmos w={wfeed} l={lfeed} ng={fng}
xfb outp fref vdd vdd sg13_lv_pmos w={wfeed} l={lfeed} ng={fng}
* WIRING
cwp outp vss {cw}
cwn outn vss {cw}
.ends preamp_feed
