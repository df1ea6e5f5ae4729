# Latch and buffer

latch_buffer is the comparator's second and third stages: the StrongARM latch that the latch and buffer study chose (sizing s5) and, for each output, one self-biased differential amplifier followed by an inverter pair into the output (buffer C of the study, with its reset path widened, section Reset). CLK drives the tail and the reset devices directly. During reset the sensing nodes SA and SB and the input pair's drains PA and PB are pulled to VDD, and in each buffer a series NMOS pair gated by SA and SB holds the NMOS tail's drain low, so both outputs are low before every decision.

Its netlist is written from the primitives (gilvar/blocks/latch_buffer.py, cells/latch_buffer.spice), so every device lies inside a MosPair, LatchPair or MosRow, and its layout places those primitives' units in rows and routes them with the MOS engine. The layout is clean in DRC, LVS, PEX and the own checks. After extraction it decides every cycle and resets both outputs at every corner, but it misses both budget rows (section After extraction).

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
| buffer_p_n, buffer_n_n | buffer_nmos_row | inverting input 0.6 um, reset pair 0.6 um, non-inverting input 0.6 um, NMOS tail 1 um, first inverter 1 um, second inverter 0.6 um |
| buffer_p_p, buffer_n_p | buffer_pmos_row | PMOS pair 2 um, PMOS tail 8 um (4 fingers), first inverter 0.6 um, second inverter 2 um |

OUTP's buffer takes SB on its non-inverting input and SA on its inverting input, and OUTN's the other way round. The four rows are cells of their own in signoff/primitives.toml and pass drc, lvs and pex there.

## Schematic figures

benches/latch_buffer_delay.sp drives the latch inputs through 8.5 kohm at VDD - 0.17 V with 70 mV between them, the signal that the study asks of the preamplifier, over 20 decisions of both signs (+ + - - + - + + + - - - + - - + + - + -), with CLK at 500 MHz and 30 ps edges and 5 fF on each output. gilvar.measure reads the waveforms after each run (the bench's post command) and prints the worst delay, the latch and buffer times, tau and the power (every current from VDD plus VDD times the positive charge that the CLK source delivers per cycle times 500 MHz). A decision that does not cross or ends in the wrong state fails the run. The power row takes its figure from benches/latch_buffer_power.sp, the same circuit over 32 decisions of alternating sign. It gives the delay bench's power to 0.05 uW at ff (109.1 uW in schematic at 16:01 UTC, 151.7 uW extracted at 16:29 UTC), so the tables give the delay bench's figure.

`signoff sim signoff/latch_buffer.toml latch_buffer_delay --corner NAME --schematic`, 2026-12-25 15:58 UTC:

| Corner | Delay | Latch | Buffer | Tau | Power |
| --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 197.6 ps | 102.0 ps | 95.6 ps | 25.6 ps | 84.1 uW |
| ss, 1.08 V, 80 C | 298.0 ps | 142.0 ps | 156.0 ps | 28.8 ps | 64.0 uW |
| ss, 1.08 V, -20 C | 319.8 ps | 159.4 ps | 160.4 ps | 26.7 ps | 62.4 uW |
| ff, 1.32 V, -20 C | 139.7 ps | 77.3 ps | 62.4 ps | 24.0 ps | 109.1 uW |

In schematic the block meets its budget rows at every corner (delay at most 320 ps, power at most 111 uW at ff), by 0.2 ps at ss and -20 C. With the study's buffer C unchanged it took 298.8 ps there and 103.7 uW at ff (15:51 to 15:53 UTC), 17 ps to 21 ps slower at ss than the study's s5 (258 ps and 278 ps with the same signal). The cause of that difference is the split into matched units: each side of the input pair and of both cross-coupled pairs is two units of one or two fingers rather than one device of many, which adds junction area on SA, SB, PA and PB. The study's deck with its devices split the same way gives the block's figures to 0.1 ps (scratch run 2026-12-25 15:24 UTC). The rest, 21 ps at ss and -20 C and 5.4 uW at ff, is the wider reset path.

## Reset

Buffer C skews its inverters towards the decision, so reset runs through its weak devices: the NMOS input pair and the reset pair that pull AMP down, the PMOS of the first inverter and the NMOS of the second. At 0.3 um each, an output that went high was still high when the next evaluation started at both slow corners after extraction (1.12 V against 70 mV), although it reset in schematic. We widened groups of devices in the extracted netlist and ran the bench at ss (scratch runs 2026-12-25 15:57 UTC, the AMP side of the input pair only). One or two groups left the output at 0.50 V to 1.12 V, and all four at 0.6 um left it at 0.7 mV for 10 ps more delay and 3 uW more power. So all four are 0.6 um in the block, the non-inverting input with the inverting one. Extracted, this costs 14 ps at ss and -20 C and 4 uW at ff (section After extraction). Rows latch_buffer_reset_outp and latch_buffer_reset_outn hold each output within 70 mV of VSS 20 ps before every CLK rise.

## Layout

The rows are, from the top: the tail, the input pair, the reset row, the PMOS latch pair and the NMOS latch pair, each centred on the axis, then the two buffers' NMOS row and their PMOS row, OUTN's buffer left of the axis as the mirror image of OUTP's. A tie ring on VSS, 0.6 um wide and 1 um clear of the rest, surrounds the block and is tapped by the latch's top VSS track.

The latch's rows are routed as one group by the MOS engine and each buffer as a group of its own. In the block the engine runs four options that the primitives do not use:

- The first track above a row runs over its gate pads and the first track below it over its landings, so a stub to it is only a via stack.
- Signal nets get the tracks nearest their row and a strap among their own terminals (a local strap). Only VDD and VSS keep their straps beyond the group's end.
- Where a row's gates and the sources and drains of the row above share a net, one track between them serves both (VSS between the tail and the input pair, VDD between the reset row and the PMOS latch pair, AMP in each buffer). Only one net a channel is merged, because the gate stubs of a second shared net would cross the first one's source and drain stubs.
- SA and SB, and PA and PB, are drawn as pairs: neither is merged, their straps stand at mirrored x about the axis, and the one whose track lies nearer the row takes turns from channel to channel. OUTN's buffer is routed as the mirror image of OUTP's, its local straps tried on the mirrored side first.

Two DiffRoutes on Metal4, 2.1 um long, take the latch's outputs down to the buffers, neither crossing the axis: one carries SA right of the axis to OUTP's buffer and SB left of it to OUTN's, the other SB right and SA left. Each half starts in a gap between the NMOS latch pair's units. The buffers sit as close to the axis as their ties allow (2.2 um), placed so that each route ends between the buffer's gate stubs, and each buffer's row starts with the two inputs' devices so that its input tracks stay short. The routes' shields end on a Metal5 strap that joins the latch's and both buffers' VSS straps, and a Metal5 line takes VDD from the latch's strap to each buffer's strap.

| Check | Result |
| --- | --- |
| DRC, LVS, PEX | pass (`signoff run signoff/latch_buffer.toml`, 2026-12-25 16:29 UTC) |
| centroid | the input pair and both latch pairs, each in a box around its row, with PA, PB, SA and SB found by a point on their tracks: offset 0.0 nm |
| routes | both routes, halves found by a point on each: 2100.0 nm a half, difference 0.0 nm |
| rings | the tie ring closed, 368 contacts, worst contact gap 500 nm |
| latchup, wide metal | pass, worst N+ to tie 2.595 um |
| size | 39.19 x 54.15 um with the ring, 2122 um2 |

The own checks run in `make`. tests/test_latch_buffer.py moves one unit of the NMOS latch pair by 200 nm and lengthens one route half by 0.6 um in copies of the GDS, and the centroid and routes checks must fail on each.

## After extraction

`signoff run signoff/latch_buffer.toml`, 2026-12-25 16:29 UTC, the same bench on the extracted netlist (132 fF of wiring in all):

| Corner | Delay | Latch | Buffer | Tau | Power | OUTP, OUTN before a rise | Budget row | Met |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 341.5 ps | 144.2 ps | 197.3 ps | 50.3 ps | 120.0 uW | 0.007 mV, 0.007 mV | delay at most 320 ps | no |
| ss, 1.08 V, 80 C | 539.2 ps | 209.2 ps | 330.1 ps | 60.6 ps | 93.3 uW | 1.65 mV, 2.57 mV | delay at most 320 ps | no |
| ss, 1.08 V, -20 C | 578.0 ps | 232.7 ps | 345.3 ps | 51.8 ps | 91.4 uW | 1.08 mV, 1.72 mV | delay at most 320 ps | no |
| ff, 1.32 V, -20 C | 234.0 ps | 106.8 ps | 127.3 ps | 40.1 ps | 151.7 uW | 0.001 mV, 0.001 mV | power at most 111 uW, delay at most 320 ps | power no, delay yes |

Every cycle is decided in the right sense, and both outputs are back within 70 mV of VSS before every CLK rise, at every corner. The worse sign is the plus one by 7 ps to 11 ps. Tau is 1.7 to 2.1 times its schematic value (50.3 ps against 25.6 ps at typical).

The extracted delay at typical is 341.5 ps against 197.6 ps for the block in schematic with the same signal. The study ran s5 at typical with 28 mV only (198 ps), and section Schematic figures accounts for the schematic difference. The 144 ps that extraction adds are wiring capacitance on the nodes of small devices. The extracted netlist puts 19.9 fF of wiring capacitance, to ground and to other nets, on SA and 21.1 fF on SB, 9.4 fF and 9.1 fF on PA and PB, and 6.1 fF to 10.5 fF on each buffer's AMP, BIAS and MID. We split the wiring between the two stages by deleting the extracted capacitors of one group of nets and running the same bench again (scratch runs 2026-12-25 16:31 UTC):

| Wiring kept | tt delay | ss, -20 C delay | ff delay | ff power |
| --- | --- | --- | --- | --- |
| all | 341.5 ps | 578.0 ps | 234.0 ps | 151.7 uW |
| buffers only (latch nets SA, SB, PA, PB, TAIL, CLK cleared) | 238.8 ps | 380.7 ps | 167.2 ps | 111.9 uW |
| latch only (the buffers' nets cleared) | 237.4 ps | 418.1 ps | 164.0 ps | 125.6 uW |

Each stage's wiring alone breaks the delay row at the slow corners, and the latch's alone breaks the power row.

## Systematic offset

Wiring that is not mirrored gives the comparator an offset without any mismatch. The preamplifier's offset staircase on the extracted preamp and latch_buffer (Preamplifier note, section Offset staircase) switched at -4.25 mV at typical and -2.75 mV at ss and 80 C while SA's and SB's tracks were stacked in one order and SA alone was merged between rows, against 0 mV to +0.5 mV on the committed netlists. Swapping one extracted netlist at a time for its schematic put -2.75 mV of it on this block. With the pairs drawn as above it switches at -1.75 mV and -0.75 mV (2026-12-25 16:30 UTC), and the same layout with the pairs' turns the other way round gave +4.25 mV and +3.25 mV (scratch run before the one at 16:29 UTC). The order of the pairs' tracks is therefore the lever, and what is left comes from the channels where the turns can't balance.

## Attempts

The first five attempts are the same circuit at the study's sizes, the last two the block with its reset path widened. All run the same bench, extracted at the same corners.

| Layout | ss, -20 C delay | ff power | Run (2026-12-25 UTC) |
| --- | --- | --- | --- |
| tracks beyond the rows, straps beyond each group's end, routes 4.6 um | no decision at tt and ss | both outputs high at ff | 15:31, commit d147bd3 |
| local straps, one merged track a channel | 744.6 ps | 174.3 uW | 15:40 |
| signal tracks nearest their rows, tie ring | 657.3 ps | 170.8 uW | 15:43 |
| first tracks over the pads and landings | 574.5 ps | 151.9 uW | 15:47 |
| buffers close to the axis, inputs first in each buffer row | 557.4 ps (outputs not reset at ss) | 148.5 uW | 15:49 |
| the same with the buffers' reset path at 0.6 um | 571.0 ps | 152.5 uW | 15:58 |
| the latch's SA, SB, PA and PB drawn as pairs, OUTN's buffer as the mirror of OUTP's | 578.0 ps | 151.7 uW | 16:29 |
| the same floorplan on the compact MOS rows (MosPair note, section Drawing), the routes beyond the cross-coupled row's end | 627.5 ps | 138.7 uW | 19:58 |

On the compact rows the block's wiring falls from 132.2 fF to 81.9 fF and its box from 2121.9 um2 to 1381.8 um2, but the slow corners' delay does not follow. SA and SB still carry 16.6 fF and 17.4 fF, because the floorplan was kept: the two routes now start beyond the cross-coupled row's end, where its tie stub and no unit's stub runs, and SA and SB run the length of the latch to them. The two signs also part: at ss and -20 C a positive input takes 627.5 ps and a negative one 531.6 ps (539.2 ps and 532.6 ps at ss and 80 C before), and the fitted tau is 115.9 ps at ss and 80 C against 60.6 ps. The latch's own pairs are not drawn alike on one row (MosPair note, section Drawing), and in the block SB couples 2.49 fF to PB against 2.11 fF from SA to PA, and PA 1.26 fF to TAIL against 0.93 fF from PB. Both belong to the block's redraw, not to this floorplan.

We judge both budget rows out of reach for this circuit. Power and delay trade against each other through the device widths, and their product is what the layout sets. The rows allow 320 ps times 111 uW, while the block gives 578 ps times 151.7 uW at the two corners that bind, 2.47 times as much. Scaling the devices up raises the power almost in proportion and scaling them down raises the delay, so no sizing of this circuit closes that factor, and no further compaction is in sight that halves 132 fF of wiring, of which SA and SB alone carry 41 fF. What would close it is a change to the circuit or to the budget, not to this layout. The latch study would have to be run again with the extracted wiring as a load, and the CLK share of the power (30 uW in schematic at ff against 17 uW budgeted) taken up with it.

## Open items

- The delay and power rows stand as pending rows (latch_buffer:spec:latch_buffer_delay and latch_buffer:spec:latch_buffer_power). `make test` runs signoff/latch_buffer.toml whole, so it ends in SIGNOFF OPEN while they stand, and in FAIL on any other miss.
- The tau stretch row (at most 60 ps) is missed at ss and 80 C (60.6 ps).
- A systematic offset of -1.75 mV at typical is left from the latch's wiring and the preamplifier's (section Systematic offset).
