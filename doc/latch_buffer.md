# Latch and buffer

latch_buffer is the comparator's second and third stages: the StrongARM latch that the latch and buffer study chose (sizing s5) and, for each output, one self-biased differential amplifier followed by an inverter pair into the output (buffer C of the study). CLK drives the tail and the reset devices directly. During reset the sensing nodes SA and SB and the input pair's drains PA and PB are pulled to VDD, and in each buffer a series NMOS pair gated by SA and SB holds the NMOS tail's drain low, so both outputs are low before every decision.

Its netlist is written from the primitives (gilvar/blocks/latch_buffer.py, cells/latch_buffer.spice), so every device lies inside a MosPair, LatchPair or MosRow, and its layout places those primitives' units in rows and routes them with the MOS engine. The layout is clean in DRC, LVS, PEX and the own checks. After extraction it decides every cycle at every corner, but it misses both budget rows (section After extraction).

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
| buffer_p_n, buffer_n_n | buffer_nmos_row | inverting input 0.3 um, reset pair 0.3 um, non-inverting input 0.3 um, NMOS tail 1 um, first inverter 1 um, second inverter 0.3 um |
| buffer_p_p, buffer_n_p | buffer_pmos_row | PMOS pair 2 um, PMOS tail 8 um (4 fingers), first inverter 0.3 um, second inverter 2 um |

OUTP's buffer takes SB on its non-inverting input and SA on its inverting input, and OUTN's the other way round. The four rows are cells of their own in signoff/primitives.toml and pass drc, lvs and pex there.

## Schematic figures

benches/latch_buffer_delay.sp drives the latch inputs through 8.5 kohm at VDD - 0.17 V with 70 mV between them, the signal that the study asks of the preamplifier, over 20 decisions of both signs (+ + - - + - + + + - - - + - - + + - + -), with CLK at 500 MHz and 30 ps edges and 5 fF on each output. gilvar.measure reads the waveforms after each run (the bench's post command) and prints the worst delay, the latch and buffer times, tau and the power (every current from VDD plus VDD times the positive charge that the CLK source delivers per cycle times 500 MHz). A decision that does not cross or ends in the wrong state fails the run.

`signoff sim signoff/latch_buffer.toml latch_buffer_delay --corner NAME --schematic`, 2026-12-25 15:51 to 15:53 UTC:

| Corner | Delay | Latch | Buffer | Tau | Power |
| --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 181.9 ps | 97.0 ps | 84.9 ps | 24.2 ps | 79.8 uW |
| ss, 1.08 V, 80 C | 275.4 ps | 135.2 ps | 140.2 ps | 27.1 ps | 60.7 uW |
| ss, 1.08 V, -20 C | 298.8 ps | 152.7 ps | 146.1 ps | 24.8 ps | 59.2 uW |
| ff, 1.32 V, -20 C | 127.7 ps | 73.3 ps | 54.4 ps | 21.8 ps | 103.7 uW |

In schematic the block meets its budget rows at every corner (delay at most 320 ps, power at most 111 uW at ff). It is 17 ps to 21 ps slower at ss than the study's s5 (258 ps and 278 ps with the same signal). The cause is the split into matched units: each side of the input pair and of both cross-coupled pairs is two units of one or two fingers rather than one device of many, which adds junction area on SA, SB, PA and PB. The study's deck with its devices split the same way gives the block's figures to 0.1 ps (scratch run 2026-12-25 15:24 UTC).

## Layout

The rows are, from the top: the tail, the input pair, the reset row, the PMOS latch pair and the NMOS latch pair, each centred on the axis, then the two buffers' NMOS row and their PMOS row, OUTN's buffer left of the axis as the mirror image of OUTP's. A tie ring on VSS, 0.6 um wide and 1 um clear of the rest, surrounds the block and is tapped by the latch's top VSS track.

The latch's rows are routed as one group by the MOS engine and each buffer as a group of its own. In the block the engine runs three options that the primitives do not use:

- The first track above a row runs over its gate pads and the first track below it over its landings, so a stub to it is only a via stack.
- Signal nets get the tracks nearest their row and a strap among their own terminals (a local strap). Only VDD and VSS keep their straps beyond the group's end.
- Where a row's gates and the sources and drains of the row above share a net, one track between them serves both (VSS between the tail and the input pair, SA between the reset row and the PMOS latch pair and again between the two latch pairs, AMP in each buffer). Only one net a channel is merged, because the gate stubs of a second shared net would cross the first one's source and drain stubs.

Two DiffRoutes on Metal4, 2.1 um long, take the latch's outputs down to the buffers, neither crossing the axis: one carries SA right of the axis to OUTP's buffer and SB left of it to OUTN's, the other SB right and SA left. Each half starts in a gap between the NMOS latch pair's units. The buffers sit as close to the axis as their ties allow (2.2 um), placed so that each route ends between the buffer's gate stubs, and each buffer's row starts with the two inputs' devices so that its input tracks stay short. The routes' shields end on a Metal5 strap that joins the latch's and both buffers' VSS straps, and a Metal5 line takes VDD from the latch's strap to each buffer's strap.

| Check | Result |
| --- | --- |
| DRC, LVS, PEX | pass (`signoff run signoff/latch_buffer.toml`, 2026-12-25 15:49 UTC) |
| centroid | the input pair and both latch pairs, each in a box around its row, with PA, PB, SA and SB found by a point on their tracks: offset 0.0 nm |
| routes | both routes, halves found by a point on each: 2100.0 nm a half, difference 0.0 nm |
| rings | the tie ring closed, 366 contacts, worst contact gap 500 nm |
| latchup, wide metal | pass, worst N+ to tie 2.595 um |
| size | 39.19 x 53.75 um with the ring, 2106 um2 |

The own checks run in `make`. tests/test_latch_buffer.py moves one unit of the NMOS latch pair by 200 nm and lengthens one route half by 0.6 um in copies of the GDS, and the centroid and routes checks must fail on each.

## After extraction

`signoff run signoff/latch_buffer.toml`, 2026-12-25 15:49 UTC, the same bench on the extracted netlist (133 fF of wiring in all):

| Corner | Delay | Latch | Buffer | Tau | Power | Budget row | Met |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 324.0 ps | 137.7 ps | 186.4 ps | 50.5 ps | 117.3 uW | delay at most 320 ps | no |
| ss, 1.08 V, 80 C | 520.5 ps | 202.2 ps | 318.3 ps | 64.3 ps | 89.7 uW | delay at most 320 ps | no |
| ss, 1.08 V, -20 C | 557.4 ps | 222.2 ps | 335.2 ps | 53.9 ps | 88.2 uW | delay at most 320 ps | no |
| ff, 1.32 V, -20 C | 218.8 ps | 101.3 ps | 117.5 ps | 37.0 ps | 148.5 uW | power at most 111 uW, delay at most 320 ps | power no, delay yes |

Every cycle is decided in the right sense at every corner. The outputs do not always return low in reset, though. Both must be within 70 mV of VSS 20 ps before every CLK rise (rows latch_buffer_reset_outp and latch_buffer_reset_outn, added to the same configuration and run at 2026-12-25 15:57 UTC):

| Corner | Highest OUTP before a rise | Highest OUTN before a rise | Schematic |
| --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 2.3 mV | 2.7 mV | |
| ss, 1.08 V, 80 C | 1.095 V | 1.112 V | 0.017 mV (15:58 UTC) |
| ss, 1.08 V, -20 C | 1.105 V | 1.124 V | 0.012 mV (15:58 UTC) |
| ff, 1.32 V, -20 C | 0.03 mV | 0.01 mV | |

At ss an output that went high is still high when the next evaluation starts. Buffer C skews its inverters towards the decision, so reset runs through the weak devices (the 0.3 um NMOS pair and reset pair that pull AMP down, the 0.3 um PMOS of the first inverter and the 0.3 um NMOS of the second), and after extraction their wiring makes that path longer than the 1 ns reset phase. The delay bench still passes its decisions, because the measure takes the last crossing of the cycle, but a comparator output that carries the previous decision into the next cycle is not acceptable, and these rows are part of the listed miss. The worse sign is now the minus one by 5 ps to 18 ps, since the two halves' wiring is mirrored only in the routes and the buffers; the latch's local straps are not mirror images. Tau is 1.7 to 2.4 times its schematic value (50.5 ps against 24.2 ps at typical).

The extracted delay at typical is 324.0 ps against 181.9 ps for the block in schematic with the same signal. The study ran s5 at typical with 28 mV only (198 ps), and the block's split into units explains the schematic difference at ss (section Schematic figures). The 142 ps that extraction adds are wiring capacitance on small devices' nodes. The extracted netlist puts 21.0 fF of wiring capacitance, to ground and to other nets, on SA and 23.0 fF on SB, 8.2 fF and 10.1 fF on PA and PB, and 4.7 fF to 9.2 fF on each buffer's AMP, BIAS and MID. We split the wiring between the two stages by deleting the extracted capacitors of one group of nets and running the same bench again (scratch runs 2026-12-25 15:52 UTC):

| Wiring kept | tt delay | ss, -20 C delay | ff delay | ff power |
| --- | --- | --- | --- | --- |
| all | 324.0 ps | 557.4 ps | 218.8 ps | 148.5 uW |
| buffers only (latch nets SA, SB, PA, PB, TAIL, CLK cleared) | 228.2 ps | 367.4 ps | 159.1 ps | 106.1 uW |
| latch only (the buffers' nets cleared) | 220.0 ps | 390.2 ps | 151.8 ps | 122.9 uW |

Each stage's wiring alone breaks the delay row at the slow corners, and the latch's alone takes the power to within 5 uW of its row.

## Attempts

Every attempt is the same circuit at the same sizes, on the same bench, extracted at the same corners.

| Layout | ss, -20 C delay | ff power | Run (2026-12-25 UTC) |
| --- | --- | --- | --- |
| tracks beyond the rows, straps beyond each group's end, routes 4.6 um | no decision at tt and ss | both outputs high at ff | 15:31, commit d147bd3 |
| local straps, one merged track a channel | 744.6 ps | 174.3 uW | 15:40 |
| signal tracks nearest their rows, tie ring | 657.3 ps | 170.8 uW | 15:43 |
| first tracks over the pads and landings | 574.5 ps | 151.9 uW | 15:47 |
| buffers close to the axis, inputs first in each buffer row | 557.4 ps | 148.5 uW | 15:49 |

We judge both rows out of reach for this circuit at these sizes. Power and delay trade against each other through the device widths, and their product is what the layout sets. The rows allow 320 ps times 111 uW, while the best layout gives 557 ps times 149 uW at the two corners that bind, 2.3 times as much. Scaling the devices up raises the power almost in proportion and scaling them down raises the delay, so no sizing of this circuit closes a factor of 2.3, and no further compaction is in sight that halves 133 fF of wiring, of which SA and SB alone carry 44 fF. What would close it is a change to the circuit or the budget, both outside this issue. The latch study would have to be run again with the extracted wiring as a load, and the CLK share of the power (30 uW in schematic at ff against 17 uW budgeted) taken up with it.

## Open items

- The delay, power and reset level rows stand as a listed miss in tests/test_latch_buffer_signoff.py, which runs the whole configuration in `make test` and requires DRC, LVS, PEX and every bench figure to be there. The pending list can't hold them, because it holds only rows of the locked list.
- The tau stretch row (at most 60 ps) is missed at ss and 80 C (64.3 ps).
