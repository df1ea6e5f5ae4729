# Latch and buffer

latch_buffer is the comparator's second and third stages: the StrongARM latch that the latch and buffer study chose (sizing s5) and, for each output, one self-biased differential amplifier followed by an inverter pair into the output (buffer C of the study). CLK drives the tail and the reset devices directly. During reset the sensing nodes SA and SB and the input pair's drains PA and PB are pulled to VDD, and in each buffer a series NMOS pair gated by SA and SB holds the NMOS tail's drain low, so both outputs are low before every decision.

Its netlist is written from the primitives (gilvar/blocks/latch_buffer.py, cells/latch_buffer.spice), so every device lies inside a MosPair, LatchPair or MosRow. Its layout is not drawn yet.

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

In schematic the block meets its budget rows at every corner. It is 17 ps to 21 ps slower at ss than the study's s5 (258 ps and 278 ps with the same signal), so it misses the study's 280 ps bar at ss and -20 C by 19 ps. The cause is the split into matched units: each side of the input pair and of both cross-coupled pairs is two units of one or two fingers rather than one device of many, which adds junction area on SA, SB, PA and PB. The study's deck with its devices split the same way gives the block's figures to 0.1 ps (275.4 ps, 298.8 ps, 181.9 ps and 127.7 ps, scratch run 2026-12-25 15:24 UTC). The extracted figures, the cell's DRC, LVS and PEX and the delay against the study's 280 ps bar with the signal the preamplifier will give wait for the layout.

signoff/latch_buffer.toml holds the delay row (at most 320 ps at the three locked corners and at ss, 1.08 V, -20 C), the power row (at most 111 uW at the fast corner) and a stretch row for tau. `make test` does not run it yet: without a layout every row of it errors, and the pending list may hold only the locked list's rows.
