# Latch and buffer

latch_buffer is the comparator's second and third stages, candidate 5e of the latch and buffer study (Latch and buffer study note, section Candidate 5e): the StrongARM latch of sizing s5 without a reset of its inner nodes PA and PB, and for each output one self-biased differential amplifier that drives the output itself. CLK drives the tail and the reset of SA and SB directly. In reset SA and SB are pulled to VDD, PA and PB are held only through the cross-coupled NMOS, whose gates then sit at VDD, and in each buffer one series NMOS pair gated by SA and SB holds the NMOS tail's drain low and another holds the output low, so both outputs are low before every decision.

Its netlist is written from the primitives (gilvar/blocks/latch_buffer.py, cells/latch_buffer.spice), so every device lies inside a MosPair, LatchPair or MosRow, and its layout places those primitives' units on the compact MOS rows (MosPair note, section Drawing). The layout is clean in DRC, LVS, PEX and the own checks. After extraction it decides every cycle of the delay bench, resets both outputs at every corner and meets its power row and area goal, but it misses its delay row and wiring goal, and alone it switches at +3.0 mV at the latch input at both slow corners (sections After extraction and Memory and offset).

| Port | Direction | Net |
| --- | --- | --- |
| INP, INN | input | gates of the input pair, from the preamplifier's outputs |
| CLK | input | tail and reset gates; high evaluates |
| OUTP, OUTN | output | valid at the falling edge of CLK, OUTP high where INP is above INN and OUTN otherwise, both low in reset. Early in evaluation the losing output can pass VDD/2 before it falls back, so the outputs are sampled at the CLK fall, never taken as edges. |
| VDD, VSS | supply | |

| Instance | Cell | Devices, 0.13 um long but for cross_p |
| --- | --- | --- |
| tail | latch_tail_row | NMOS tail, 8 um as two halves of 4 um in 4 fingers |
| input | mos_pair_latch | NMOS input pair, 2 units of 2 um a side (DABBAD), drains PA and PB |
| cross_n | latch_pair_nmos | cross-coupled NMOS, 2 units of 1.5 um a side, drains SA and SB, sources PA and PB |
| cross_p | latch_pair_pmos | cross-coupled PMOS, 2 units of 0.15 um a side, 0.2 um long, sources on VDD |
| reset | latch_reset_row | PMOS reset of SA and SB, 2 um each |
| buffer_p_n, buffer_n_n | buffer_nmos_row | NMOS pair 0.3 um a side, NMOS tail 0.6 um, two series reset pairs of 0.3 um (tail drain and output) |
| buffer_p_p, buffer_n_p | buffer_pmos_row | PMOS pair 2 um a side, PMOS tail 4 um in 2 fingers |

OUTP's buffer takes SB on its non-inverting input and SA on its inverting input, and OUTN's the other way round. The four rows are cells of their own in signoff/primitives.toml.

## Bench

benches/latch_buffer_delay.sp drives the latch inputs through 8.5 kohm at VDD - 0.20 V, the lowest output level that the preamplifier may give (design review C4-2), with 30 mV between them, the least signal that the built preamplifier gives at 5 mV of overdrive. It runs 20 decisions of both signs (+ + - - + - + + + - - - + - - + + - + -) with CLK at 500 MHz and 30 ps edges and 5 fF on each output. gilvar.measure prints the worst delay, which the delay row gates on, the first decision's delay and the worst of the others apart (rows latch_buffer_delay_first and latch_buffer_delay_later, printed only), the latch and buffer times, tau and the power. benches/latch_buffer_power.sp runs the same circuit over 32 decisions of alternating sign for the power row.

## Schematic figures

The tail, the cross-coupled PMOS and the buffers' PMOS tails are sized for the comparator's power row at fast_hot and with its input held at its own threshold, where SA and SB hang near mid-rail and both buffers conduct (Changes to the plan, section C7). `signoff sim signoff/latch_buffer.toml latch_buffer_delay --corner NAME --schematic` and `latch_buffer_power --corner fast_cold --schematic`, 2026-12-26 07:50 UTC (the block's schematic, without the study's wiring model):

| Corner | Delay | First | Decisions 2 to 20 | Latch | Buffer | Tau | Power |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 182.8 ps | 182.8 ps | 171.8 ps | 108.4 ps | 74.4 ps | 54.2 ps | 59.3 uW |
| ss, 1.08 V, 80 C | 286.0 ps | 286.0 ps | 275.5 ps | 157.1 ps | 128.9 ps | 69.8 ps | 43.6 uW |
| ss, 1.08 V, -20 C | 316.8 ps | 316.8 ps | 304.5 ps | 178.5 ps | 138.3 ps | 56.7 ps | 41.7 uW |
| ff, 1.32 V, -20 C | 125.9 ps | 125.9 ps | 115.9 ps | 80.1 ps | 45.7 ps | 41.8 ps | 79.6 uW |

The power bench gives 79.6 uW at ff in schematic. In schematic the block meets its delay row with 3 ps to spare and its power row with 31 uW.

## Floorplan

Every row is its own mirror image about the block's axis. The rows are, from the top: the input pair on the axis with the tail's halves either side of it; the NMOS latch pair on the axis with each buffer's NMOS row beside it, OUTP's right of it and OUTN's, its mirror image, left of it; the PMOS latch pair on the axis with the resets of SB and SA beside it and the buffers' PMOS rows beyond them. So SA and SB reach the buffers on the rows' own tracks, and no route runs between latch and buffers. The whole block is routed as one group by the MOS engine with local straps for every net, and the tracks of a row share levels where they don't meet (left-edge packing). The tracks of SA and SB, PA and PB, INP and INN and OUTP and OUTN are mirror images of each other in x, never on neighbouring levels where they run side by side, and where a pair's tracks meet, its two nets stand either side of a net that is its own mirror image (TAIL between PA and PB, CLK between INP and INN) or of the other pairs in the channel (SA outside PA and SB outside PB under the NMOS latch row). The nets of the two buffers, which are mirror images, share their levels, and CLK is strapped on the axis. In the NMOS latch pair (DABBAD, one finger a unit, source column on one side and drain column on the other) the B units are turned so that where an A unit meets a B unit both facing columns are drains, SA beside SB, and the two B units' PB columns face each other at the axis (latch_buffer.facing): a drain of one side beside a source of the other would couple one latch node to the other side's inner node alone. The A units' PA columns face the dummies, so PA and PB are not alike (section After extraction). A tie ring on VSS, 0.6 um wide and 0.6 um clear of the rows, surrounds the block.

The goal of 500 um2 comes from a floorplan sum: rows of the latch and its buffers of about 22 um by 4 um each, three rows with their tracks and the well gap in about 16 um of height, and the ring's 2.4 um added to each side, 24.4 um x 18.4 um = 449 um2. As built the rows are 21.3 um wide and 16.7 um tall, 23.67 x 19.11 um with the ring, 452.3 um2. The NMOS row with both buffers' NMOS devices makes the width, and the tracks under it most of the height.

| Check | Result |
| --- | --- |
| DRC, LVS, PEX | pass (`signoff run signoff/latch_buffer.toml`, 2026-12-26 11:22 UTC) |
| centroid | the input pair and both latch pairs, each in a box around its own units, with PA, PB, SA and SB found by a point on their tracks: offset 0.0 nm |
| rings | the tie ring closed, worst contact gap 500 nm |
| latchup, wide metal | pass |
| size | 23.67 x 19.11 um with the ring, 452.3 um2 |

tests/test_latch_buffer.py moves one unit of the NMOS latch pair by 5 nm in a copy of the GDS, and the centroid check must fail; it also checks that OUTN's buffer is the mirror image of OUTP's, unit by unit.

## After extraction

`signoff run signoff/latch_buffer.toml`, 2026-12-26 11:22 UTC, 59.9 fF of wiring in all:

| Corner | Delay | First | Decisions 2 to 20 | Positive, negative input | Latch | Buffer | Tau | Power |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 257.4 ps | 257.4 ps | 238.3 ps | 257.4 ps, 228.5 ps | 133.0 ps | 124.4 ps | 105.1 ps | |
| ss, 1.08 V, 80 C | 449.0 ps | 449.0 ps | 421.8 ps | 449.0 ps, 394.7 ps | 213.7 ps | 235.3 ps | 165.7 ps | |
| ss, 1.08 V, -20 C | 527.9 ps | 527.9 ps | 492.2 ps | 527.9 ps, 456.5 ps | 248.7 ps | 279.3 ps | 142.0 ps | |
| ff, 1.32 V, -20 C | 163.0 ps | 163.0 ps | 150.7 ps | 163.0 ps, 147.0 ps | 90.4 ps | 72.7 ps | 70.9 ps | 108.4 uW |

Every cycle is decided in the right sense, and both outputs are back within 0.87 mV of VSS before every CLK rise (70 mV allowed). The power row (111 uW at fast_cold) holds with 2.6 uW to spare. SA and SB carry 15.42 fF and 15.19 fF, against the 4 fF of the study's model and the 6 fF target, 5.0 fF of it between the two, and couple 0.30 fF and 0.18 fF to PB and PA. PA and PB carry 7.00 fF and 5.52 fF: PA couples 0.90 fF to VSS where PB couples 0.49 fF, 0.58 fF to INP where PB couples less than 0.1 fF to INN, and 2.63 fF to SA where PB couples 2.13 fF to SB. A positive input is 16 ps to 71 ps slower than a negative one, and the first decision, from the operating point, is the slowest, which the offset below explains.

## Memory and offset

`build/venv/bin/python scripts/latch_memory.py` runs the extracted block of the last sign-off run at both slow corners with ramps of the latch input in 1 mV steps both ways (from -15 mV to +15 mV and back), 32 decisions of alternating +-11 mV, and four decisions of one sign at 11 mV followed by 20 ns of reset and one decision of 2 mV of the other sign (2026-12-26 11:23 UTC, on the run of 11:22 UTC):

| Corner | Case | Result |
| --- | --- | --- |
| ss, 80 C | rising and falling ramps | switch at +3.5 mV and +2.5 mV: offset +3.0 mV, hysteresis 1.0 mV |
| ss, 80 C | alternating +-11 mV | the first decision, +11 mV from the operating point, unresolved at the CLK fall (OUTP - OUTN -0.09 V); the other 31 right |
| ss, 80 C | after 20 ns of reset | +2 mV after four of -11 mV decided wrong; -2 mV after four of +11 mV right, but the first of the four unresolved |
| ss, -20 C | rising and falling ramps | switch at +6.5 mV and -0.5 mV: offset +3.0 mV, hysteresis 7.0 mV |
| ss, -20 C | alternating +-11 mV | the first decision unresolved (OUTP - OUTN -0.16 V); the other 31 right |
| ss, -20 C | after 20 ns of reset | as at 80 C |

These misses are listed. The wrong +2 mV decision follows from the offset, since +2 mV lies below a switching point of +3.0 mV. The first decision starts from the operating point, where PA and PB sit high, charged through the cross-coupled NMOS. We take the cause to be their unequal load: the input pair must pull PA's 7.00 fF and PB's 5.52 fF down before either cross-coupled NMOS conducts, and SA and SB then hang about 40 mV apart near 0.5 V until the CLK fall. This was read from the waves and not tried apart. In later decisions PA and PB start lower, and the ramps see the smaller offset.

The same runs on the schematic with the study's wiring model decide every case right, with no offset and a band of 5 mV at ss and 80 C and 1 mV at -20 C (Latch and buffer study note, section Candidate 5e). Referred to the comparator's input, +3.0 mV at the latch is about +0.5 mV at the preamplifier's gain of 6.2 at ss and 80 C. The block's own threshold there is 0.0 mV (Comparator note, section Power at the threshold). In the block the preamplifier drives INP and INN, and P carries 0.84 fF more than N, so the two stages' offsets need not add as they do alone.

## Attempts

Before candidate 5e the block was s5 with buffer C at 70 mV and VDD - 0.17 V. The layouts up to 19:58 UTC are that circuit; the rest are 5e at 30 mV and VDD - 0.20 V. All run the same bench, extracted at the same corners. The runs marked scratch are `signoff run signoff/latch_buffer.toml` on uncommitted trees between 20:05 and 20:20 UTC.

| Layout | ss, -20 C delay | ff power | Run (UTC, 2026-12-25 unless dated) |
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
| the same with the levels packed from the left | 543.3 ps | 121.6 uW | 20:26, commit a6e027c |
| the input pair as a cross quad (DABD/DBAD) over two rows, the tail left of its first row | 604.3 ps, a negative input 210 ps slower than a positive one | 127.5 uW | 20:40, scratch |
| every row its own mirror image, the tail in halves of 7 um either side of the input pair, paired tracks mirrored in x and nested about CLK and TAIL | 443.0 ps | 128.3 uW | 2026-12-26 06:50, the drawing alone |
| the same with the sizes of change C7 (tail 8 um, cross-coupled PMOS 0.2 um long, buffers' PMOS tails 4 um) | 484.8 ps | 109.0 uW | 2026-12-26 07:36 |
| the same with the NMOS latch pair's B units turned, drains facing drains, as built | 527.9 ps, the first decision of a positive input | 108.4 uW | 2026-12-26 11:22 |

The floorplan with the buffers beside the latch cut the wiring from 81.9 fF to 60.3 fF and the box from 1381.8 um2 to 534.5 um2, and 5e cut the delay at ss and -20 C from 627.5 ps to 543.3 ps with less than half the signal. The mirrored rows took the box to 452.3 um2 and turned the offset's sign, and the sizes of change C7 traded delay at the slow corners for power at fast_hot. Turning the B units balanced SA and SB and took the comparator's threshold to within 0.2 mV of zero, but left PA heavier than PB, and alone the block now decides a positive input later. The delay row stays out of reach on this drawing. SA and SB carry four times the wiring that the study's model allows, because each runs on tracks the width of both buffers to eight buffer gates.

## Open items

- The delay row and the wiring goal stand as pending rows (latch_buffer:spec:latch_buffer_delay, latch_buffer:goals:latch_buffer.wiring_fF).
- The memory runs' misses at the slow corners (section Memory and offset) are listed, and the offset of +3.0 mV at the latch input is open. PA and PB differ by 1.48 fF, because PA's outer columns face the dummies and PB's face each other. A dummy between the two B units, which the pattern rules do not allow yet, or the pair as a cross quad over two rows would give both the same neighbours.
- The tau stretch row (at most 60 ps) is missed at every corner (70.9 ps to 165.7 ps).
