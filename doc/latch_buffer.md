# Latch and buffer

latch_buffer is the comparator's second and third stages, candidate 5e of the latch and buffer study (Latch and buffer study note, section Candidate 5e): the StrongARM latch of sizing s5 without a reset of its inner nodes PA and PB, and for each output one self-biased differential amplifier that drives the output itself. CLK drives the tail and the reset of SA and SB directly. In reset SA and SB are pulled to VDD, PA and PB are held only through the cross-coupled NMOS, whose gates then sit at VDD, and in each buffer one series NMOS pair gated by SA and SB holds the NMOS tail's drain low and another holds the output low, so both outputs are low before every decision.

Its netlist is written from the primitives (gilvar/blocks/latch_buffer.py, cells/latch_buffer.spice), so every device lies inside a MosPair, LatchPair or MosRow, and its layout places those primitives' units on the compact MOS rows (MosPair note, section Drawing). The layout is clean in DRC, LVS, PEX and the own checks. After extraction it decides every cycle of the delay bench and resets both outputs at every corner, but it misses its delay and power rows and both goals, and it carries a systematic offset of about 9 mV at the latch input at the slow corners (sections After extraction and Memory and offset).

| Port | Direction | Net |
| --- | --- | --- |
| INP, INN | input | gates of the input pair, from the preamplifier's outputs |
| CLK | input | tail and reset gates; high evaluates |
| OUTP, OUTN | output | OUTP rises in a cycle where INP is above INN, OUTN in the others; both low in reset |
| VDD, VSS | supply | |

| Instance | Cell | Devices, all 0.13 um long |
| --- | --- | --- |
| tail | latch_tail_row | NMOS tail, 14 um as two halves of 7 um in 7 fingers |
| input | mos_pair_latch | NMOS input pair, 2 units of 2 um a side (DABBAD), drains PA and PB |
| cross_n | latch_pair_nmos | cross-coupled NMOS, 2 units of 1.5 um a side, drains SA and SB, sources PA and PB |
| cross_p | latch_pair_pmos | cross-coupled PMOS, 2 units of 0.15 um a side, sources on VDD |
| reset | latch_reset_row | PMOS reset of SA and SB, 2 um each |
| buffer_p_n, buffer_n_n | buffer_nmos_row | NMOS pair 0.3 um a side, NMOS tail 0.6 um, two series reset pairs of 0.3 um (tail drain and output) |
| buffer_p_p, buffer_n_p | buffer_pmos_row | PMOS pair 2 um a side, PMOS tail 12 um in 6 fingers |

OUTP's buffer takes SB on its non-inverting input and SA on its inverting input, and OUTN's the other way round. The four rows are cells of their own in signoff/primitives.toml.

## Bench

benches/latch_buffer_delay.sp drives the latch inputs through 8.5 kohm at VDD - 0.20 V, the lowest output level that the preamplifier may give (design review C4-2), with 30 mV between them, the least signal that the built preamplifier gives at 5 mV of overdrive. It runs 20 decisions of both signs (+ + - - + - + + + - - - + - - + + - + -) with CLK at 500 MHz and 30 ps edges and 5 fF on each output. gilvar.measure prints the worst delay, which the delay row gates on, the first decision's delay and the worst of the others apart (rows latch_buffer_delay_first and latch_buffer_delay_later, printed only), the latch and buffer times, tau and the power. benches/latch_buffer_power.sp runs the same circuit over 32 decisions of alternating sign for the power row.

## Schematic figures

`signoff sim signoff/latch_buffer.toml latch_buffer_delay --corner NAME --schematic`, 2026-12-25 20:29 and 20:30 UTC (the block's schematic, without the study's wiring model):

| Corner | Delay | First | Decisions 2 to 20 | Latch | Buffer | Tau | Power |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 167.5 ps | 167.5 ps | 156.4 ps | 103.1 ps | 64.4 ps | 46.0 ps | 74.5 uW |
| ss, 1.08 V, 80 C | 264.4 ps | 264.4 ps | 253.3 ps | 149.0 ps | 115.4 ps | 65.0 ps | 55.1 uW |
| ss, 1.08 V, -20 C | 297.1 ps | 297.1 ps | 283.9 ps | 171.4 ps | 125.7 ps | 56.4 ps | 52.8 uW |
| ff, 1.32 V, -20 C | 114.8 ps | 114.8 ps | 105.1 ps | 76.2 ps | 38.6 ps | 35.4 ps | 99.0 uW |

The power bench gives 99.0 uW at ff in schematic (20:30 UTC). In schematic the block meets both rows with 23 ps and 12 uW to spare.

## Floorplan

Every row is its own mirror image about the block's axis. The rows are, from the top: the input pair on the axis with the tail's halves either side of it; the NMOS latch pair on the axis with each buffer's NMOS row beside it, OUTP's right of it and OUTN's, its mirror image, left of it; the PMOS latch pair on the axis with the resets of SB and SA beside it and the buffers' PMOS rows beyond them. So SA and SB reach the buffers on the rows' own tracks, and no route runs between latch and buffers. The whole block is routed as one group by the MOS engine with local straps for every net, and the tracks of a row share levels where they don't meet (left-edge packing). The tracks of SA and SB, PA and PB, INP and INN and OUTP and OUTN are mirror images of each other in x, never on neighbouring levels where they run side by side, and where a pair's tracks meet, its two nets stand either side of a net that is its own mirror image (TAIL between PA and PB, CLK between INP and INN) or of the other pairs in the channel (SA outside PA and SB outside PB under the NMOS latch row). The nets of the two buffers, which are mirror images, share their levels, and CLK is strapped on the axis. A tie ring on VSS, 0.6 um wide and 0.6 um clear of the rows, surrounds the block.

The goal of 500 um2 comes from a floorplan sum: rows of the latch and its buffers of about 22 um by 4 um each, three rows with their tracks and the well gap in about 16 um of height, and the ring's 2.4 um added to each side, 24.4 um x 18.4 um = 449 um2. As built the rows are 24.2 um wide and 16.3 um tall, 26.58 x 18.69 um with the ring, 496.8 um2. The buffers' PMOS rows with the 12 um PMOS tail make the width, and the tracks under the NMOS row most of the height.

| Check | Result |
| --- | --- |
| DRC, LVS, PEX | pass (`signoff run signoff/latch_buffer.toml` in `make test`, 2026-12-25 20:26 UTC, commit a6e027c) |
| centroid | the input pair and both latch pairs, each in a box around its own units, with PA, PB, SA and SB found by a point on their tracks: offset 0.0 nm |
| rings | the tie ring closed, worst contact gap 500 nm |
| latchup, wide metal | pass |
| size | 26.58 x 20.11 um with the ring, 534.5 um2 |

tests/test_latch_buffer.py moves one unit of the NMOS latch pair by 5 nm in a copy of the GDS, and the centroid check must fail; it also checks that OUTN's buffer is the mirror image of OUTP's, unit by unit.

## After extraction

`signoff run signoff/latch_buffer.toml` in `make test`, 2026-12-25 20:26 UTC (commit a6e027c), 60.3 fF of wiring in all:

| Corner | Delay | First | Decisions 2 to 20 | Positive, negative input | Latch | Buffer | Tau | Power |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 246.2 ps | 246.2 ps | 230.8 ps | 246.2 ps, 205.4 ps | 136.3 ps | 109.8 ps | 97.3 ps | |
| ss, 1.08 V, 80 C | 441.9 ps | 441.9 ps | 422.6 ps | 441.9 ps, 345.3 ps | 213.9 ps | 228.0 ps | 194.1 ps | |
| ss, 1.08 V, -20 C | 543.3 ps | 543.3 ps | 519.9 ps | 543.3 ps, 398.2 ps | 253.7 ps | 289.6 ps | 187.8 ps | |
| ff, 1.32 V, -20 C | 156.0 ps | 156.0 ps | 144.7 ps | 156.0 ps, 135.3 ps | 95.7 ps | 60.4 ps | 59.9 ps | 121.6 uW |

Every cycle is decided in the right sense, and both outputs are back within 20.5 mV of VSS before every CLK rise (70 mV allowed). SA and SB carry 15.7 fF and 15.6 fF of wiring each against the 4 fF of the study's model and the 6 fF target, 4.7 fF of it between the two, PA 6.8 fF and PB 5.4 fF. A positive input is 41 ps to 145 ps slower than a negative one, which the offset below explains.

## Memory and offset

`build/venv/bin/python scripts/latch_memory.py` runs the extracted block of the last sign-off run at both slow corners with ramps of the latch input in 1 mV steps both ways (from -15 mV to +15 mV and back), 32 decisions of alternating +-11 mV, and four decisions of one sign at 11 mV followed by 20 ns of reset and one decision of 2 mV of the other sign (2026-12-25 20:27 UTC):

| Corner | Case | Result |
| --- | --- | --- |
| ss, 80 C | rising ramp | switches at +14.5 mV |
| ss, 80 C | falling ramp | its first step, +15 mV, undecided: no switching point |
| ss, 80 C | alternating +-11 mV | every +11 mV decided wrong |
| ss, 80 C | after 20 ns of reset | +2 mV decided wrong after four of -11 mV; the four of +11 mV before it also wrong |
| ss, -20 C | rising and falling ramps | switch at +11.5 mV and +6.5 mV: offset +9.0 mV, hysteresis 5.0 mV |
| ss, -20 C | alternating +-11 mV | the first decision wrong, the other 31 right |
| ss, -20 C | after 20 ns of reset | +2 mV decided wrong; of the four of +11 mV before the other case's -2 mV, three wrong |

The wrong decisions are listed misses. The same runs on the schematic with the study's wiring model decide every case right, with no offset and a band of 5 mV at ss and 80 C and 1 mV at -20 C (Latch and buffer study note, section Candidate 5e). So the memory that the missing PA and PB reset leaves stays within those bands, and the misses come from a systematic offset of +9 mV or more at the latch input that the layout puts there: the routing stacks SA and SB, PA and PB, and INP and INN on different levels and packs the tracks from the left, so the paired nets do not see the same neighbours (INP 1.37 fF against INN 1.01 fF, PA 6.8 fF against PB 5.4 fF, PA to SA 2.85 fF against PB to SB 2.61 fF). Referred to the comparator's input it is about 9 mV divided by the preamplifier's gain of 6 to 7, 1.3 mV to 2.3 mV. The tail was also drawn in two halves of 7 um either side of the input pair (a scratch run between 20:20 and 20:25 UTC): the block then decided wrongly at typical with 15 mV either side, so the tail stands left of the pair. Drawing the input pair as a cross quad (DABD over DBAD) turned the offset round rather than removing it (scratch run 20:40 UTC): PB then carried 7.2 fF against 5.9 fF on PA, and a negative input took 604.3 ps at ss and -20 C against 394.5 ps for a positive one. About 1.3 fF between PA and PB moves the slow decision by 100 ps to 200 ps, so the two nodes' tracks must be drawn as mirror images, not merely on levels apart.

## Attempts

Before candidate 5e the block was s5 with buffer C at 70 mV and VDD - 0.17 V. The layouts up to 19:58 UTC are that circuit; the rest are 5e at 30 mV and VDD - 0.20 V. All run the same bench, extracted at the same corners. The runs marked scratch are `signoff run signoff/latch_buffer.toml` on uncommitted trees between 20:05 and 20:20 UTC.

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
| 5e on the earlier floorplan, the buffers below the latch with two routes | no decision at ss and 80 C: OUTN at 0.55 V at the end of the first window | 127.6 uW | scratch |
| 5e with the buffers beside the latch rows, tracks one net a level | 621.9 ps | 128.2 uW | scratch |
| the same with a pair's nets never on neighbouring levels | 565.9 ps | 123.2 uW | scratch |
| the same with the levels packed from the left, as built | 543.3 ps | 121.6 uW | 20:26, commit a6e027c |
| the input pair as a cross quad (DABD/DBAD) over two rows, the tail left of its first row | 604.3 ps, a negative input 210 ps slower than a positive one | 127.5 uW | 20:40, scratch |

The floorplan with the buffers beside the latch cut the wiring from 81.9 fF to 60.3 fF and the box from 1381.8 um2 to 534.5 um2, and 5e cut the delay at ss and -20 C from 627.5 ps to 543.3 ps with less than half the signal. The delay row stays out of reach on this drawing. SA and SB carry four times the wiring that the study's model allows, because each runs on tracks the width of both buffers to eight buffer gates, and the offset makes a positive input 145 ps slower than a negative one at ss and -20 C. Both point at the same next step: the two halves of the latch drawn as mirror images, each node's tracks confined to its own half, and each buffer against the latch row that drives it.

## Open items

- The delay and power rows and the area and wiring goals stand as pending rows (latch_buffer:spec:latch_buffer_delay, latch_buffer:spec:latch_buffer_power, latch_buffer:goals:latch_buffer.area_um2, latch_buffer:goals:latch_buffer.wiring_fF).
- The memory runs' wrong decisions at both slow corners (section Memory and offset) are listed misses, and the systematic offset of +9 mV at the latch input at ss and -20 C is open.
- The tau stretch row (at most 60 ps) is missed at three corners (97.3 ps to 194.1 ps).
- In the comparator block the extracted latch and buffer sets a systematic offset of 2 mV to 3 mV at the comparator's input, about 2.5 mV of it, which breaks the ripple row at +-2 mV. In schematic, 1.4 fF more on PA than on PB moves the switching point beyond -3 mV to +3 mV (Comparator note, section Ripple). PA and PB have to be drawn balanced to a small fraction of a femtofarad; they are 6.8 fF and 5.4 fF now.
