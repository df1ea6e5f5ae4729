# Latch and buffer

latch_buffer is the comparator's second and third stages: the StrongARM latch that the latch and buffer study chose (sizing s5) and, for each output, one self-biased differential amplifier followed by an inverter pair into the output (buffer C of the study). CLK drives the tail and the reset devices directly. During reset the sensing nodes SA and SB and the input pair's drains PA and PB are pulled to VDD, and in each buffer a series NMOS pair gated by SA and SB holds the NMOS tail's drain low, so both outputs are low before every decision.

Its netlist is written from the primitives (gilvar/blocks/latch_buffer.py, cells/latch_buffer.spice), so every device lies inside a MosPair, LatchPair or MosRow, and its layout places those primitives' units in rows and routes them with the MOS engine. The layout is clean in DRC, LVS and PEX, but after extraction it does not yet decide within the clock's high phase (section Layout).

| Port | Direction | Net |
| --- | --- | --- |
| INP, INN | input | gates of the input pair, from the preamplifier's outputs |
| CLK | input | tail and reset gates; high evaluates |
| OUTP, OUTN | output | OUTP rises in a cycle where INP is above INN, OUTN in the others; both low in reset |
| VDD, VSS | supply | |

| Instance | Cell | Devices, all 0.13 um long |
| --- | --- | --- |
| tail | latch_tail_row | NMOS tail, 14 um in 7 fingers |
| input | mos_pair_latch | NMOS input pair, 2 units of 2 um a side (DABBAD), drains PA and PB |
| cross_n | latch_pair_nmos | cross-coupled NMOS, 2 units of 1.5 um a side, drains SA and SB, sources PA and PB |
| cross_p | latch_pair_pmos | cross-coupled PMOS, 2 units of 0.15 um a side, sources on VDD |
| reset | latch_reset_row | PMOS reset of PA and PB (0.3 um) and of SA and SB (2 um) |
| buffer_p_n, buffer_n_n | buffer_nmos_row | NMOS pair 0.3 um, NMOS tail 1 um, reset pair 0.3 um, first inverter 1 um, second inverter 0.3 um |
| buffer_p_p, buffer_n_p | buffer_pmos_row | PMOS pair 2 um, PMOS tail 8 um (4 fingers), first inverter 0.3 um, second inverter 2 um |

OUTP's buffer takes SB on its non-inverting input and SA on its inverting input, and OUTN's the other way round. The four rows are cells of their own in signoff/primitives.toml and pass drc, lvs and pex there.

## Schematic figures

benches/latch_buffer_delay.sp drives the latch inputs through 8.5 kohm at VDD - 0.17 V with 70 mV between them, the signal that the study asks of the preamplifier, over 20 decisions of both signs (+ + - - + - + + + - - - + - - + + - + -), with CLK at 500 MHz and 30 ps edges and 5 fF on each output. gilvar.measure reads the waveforms after each run (the bench's post command) and prints the worst delay, the latch and buffer times, tau and the power (every current from VDD plus VDD times the positive charge that the CLK source delivers per cycle times 500 MHz). A decision that does not cross or ends in the wrong state fails the run.

`signoff sim signoff/latch_buffer.toml latch_buffer_delay --corner NAME --schematic`, 2026-12-25 15:21 UTC:

| Corner | Delay | Latch | Buffer | Tau | Power | Budget row |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 181.9 ps | 97.0 ps | 84.9 ps | 24.2 ps | 79.8 uW | delay at most 320 ps |
| ss, 1.08 V, 80 C | 275.4 ps | 135.2 ps | 140.2 ps | 27.1 ps | 60.7 uW | delay at most 320 ps |
| ss, 1.08 V, -20 C | 298.8 ps | 152.7 ps | 146.1 ps | 24.8 ps | 59.2 uW | delay at most 320 ps |
| ff, 1.32 V, -20 C | 127.7 ps | 73.3 ps | 54.4 ps | 21.8 ps | 103.7 uW | power at most 111 uW |

In schematic the block meets its budget rows at every corner. It is 17 ps to 21 ps slower at ss than the study's s5 (258 ps and 278 ps with the same signal), so it misses the study's 280 ps bar at ss and -20 C by 19 ps. The cause is the split into matched units: each side of the input pair and of both cross-coupled pairs is two units of one or two fingers rather than one device of many, which adds junction area on SA, SB, PA and PB. The study's deck with its devices split the same way gives the block's figures to 0.1 ps (275.4 ps, 298.8 ps, 181.9 ps and 127.7 ps, scratch run 2026-12-25 15:24 UTC). 

## Layout

The rows are, from the top: the tail, the input pair, the reset row, the PMOS latch pair and the NMOS latch pair, each centred on the axis, then the two buffers' NMOS row and their PMOS row, OUTN's buffer left of the axis as the mirror image of OUTP's. The latch's rows are routed as one group by the MOS engine, with its straps left of it, and each buffer as a group of its own, with its straps on its outer side. Two DiffRoutes on Metal4, 20 um long, take the latch's outputs down to the buffers, neither crossing the axis: one carries SA right of the axis to OUTP's buffer and SB left of it to OUTN's, the other SB right to OUTP's buffer and SA left to OUTN's. Each half starts in a gap between the NMOS latch pair's units and ends between the two buffers, and a Metal2 stub joins it to its net's track at each end, so SA and SB reach the buffers only through the routes. The routes' shields end on a Metal5 strap that joins the latch's and both buffers' VSS straps, and a Metal5 line takes VDD from the latch's strap over the latch to each buffer's strap.

| Check | Result |
| --- | --- |
| DRC, LVS, PEX | pass (`signoff run signoff/latch_buffer.toml`, 2026-12-25 15:31 UTC) |
| own checks | latchup (worst N+ to tie 2.96 um) and wide metal pass in `make`; the routes and centroid checks do not run on the block yet (see below) |
| size | 52.98 x 87.53 um, 4637 um2 |

After extraction the block fails its bench. At tt the outputs do not cross within the second decision's high phase, at ss neither output crosses in the first, and at ff both outputs end high in the third (the same run). The wiring is the cause. The extraction puts about 68 fF on SA and 70 fF on SB, against about 10 fF on each in schematic, and 20 fF to 26 fF on each buffer's amplifier output, inverter output and bias node:

| Net | Extracted wiring and coupling |
| --- | --- |
| SA, SB | 67.9 fF, 69.5 fF |
| PA, PB, TAIL | 23.3 fF, 25.2 fF, 23.2 fF |
| AMP (OUTP's, OUTN's buffer) | 25.3 fF, 22.5 fF |
| MID | 19.9 fF, 14.5 fF |
| BIAS | 25.7 fF, 24.2 fF |
| OUTP, OUTN | 11.0 fF, 11.7 fF |

The engine runs every net on a Metal3 track the length of its terminals, and joins a net's tracks in different rows with a strap beyond the end of the group, so each buffer net that reaches both buffer rows runs the buffer's whole length twice, beside neighbouring tracks 0.3 um away. The next step is local straps beside each net's terminals and the buffer's devices grouped by net, before the block can meet its rows.

signoff/latch_buffer.toml holds the delay row (at most 320 ps at the three locked corners and at ss, 1.08 V, -20 C), the power row (at most 111 uW at the fast corner) and a stretch row for tau. `make test` does not run it yet, because its spec rows fail on the extracted netlist and the pending list may hold only the locked list's rows. The routes check finds a route's halves by their labels, and the block's routes carry SA and SB, which are not ports; the centroid check assigns a unit to a pair by the nets it reaches, and in the block SA, SB, PA and PB reach several pairs and the reset row. Both checks run on the primitives' own cells.
