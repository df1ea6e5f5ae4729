# Comparator

comparator is the block of the brief: the preamplifier and the latch and buffer on one vertical axis, the preamplifier's outputs carried to the latch's inputs by one shielded route whose halves are mirror images (gilvar/blocks/comparator.py, cells/comparator.spice). Its netlist is written from the same objects as its layout: the two stages' subcircuits, then `Xpreamp INP INN P N IBIAS VDD VSS comparator_preamp` and `Xlatch P N CLK OUTP OUTN VDD VSS latch_buffer`.

| Port | Direction | Level | Net |
| --- | --- | --- | --- |
| INP, INN | input | common mode 0.95 V to 1.10 V | the preamplifier's bases |
| CLK | input | 0 to VDD | high evaluates, low resets; the latch's tail and resets directly |
| IBIAS | input | 10 uA into the pin | the preamplifier's tail reference |
| OUTP, OUTN | output | 0 to VDD | the buffers' outputs; OUTP rises in a cycle where INP exceeds INN, both are low in reset |
| VDD, VSS | supply | 1.08 V to 1.32 V | |

## Floorplan

![comparator as built](images/comparator.png)

comparator as built (rendered by `build/venv/bin/python scripts/render.py build/gds/comparator.gds doc/images/comparator.png 480 820`).

The preamplifier stands at the bottom inside its tie ring and isolation ring. It is drawn as comparator_preamp, the stage of the Preamplifier note with exits: OUTP and OUTN also rise on Metal5 from the collector bars through the gap between the load and the feed row to the cell's top edge, 0.4 um either side of the gap's centre. The latch and buffer stands 1.5 um above it, turned upside down so that its input row faces the preamplifier, its own axis on the exits' axis. The route runs on Metal4, its halves 1.1 um either side of the axis with 0.3 um gaps to 0.4 um shields. At its start each exit drops on a via stack to a Metal3 jog, which turns out under its half and rises into it, so that the net goes on in other metal beyond the route's end; the two jogs are mirror images. At its end each half rises to Metal5 and runs to its input net's landing on the latch's input row. INP's and INN's tracks both run the input pair's width, so both stubs run straight, but P's is 0.84 um longer, because INN's track lies two levels nearer the preamplifier than INP's. The shields are strapped on Metal5 at the preamplifier's end, and the strap runs out to the left, down to the preamplifier's tie ring and up to the latch's. VDD runs from the latch's PMOS row down the right to the preamplifier's isolation ring.

The floorplan sums: with a ring set for each stage, as built, the preamplifier's width, 34.88 um, by the preamplifier (40.005 um) and the latch and buffer (20.11 um) with 1.5 um between them, 34.88 x 61.615 um, 2149.1 um2. One ring set shared by both stages was not drawn. By the same ring widths and gaps it would be the preamplifier's width, 34.88 um, by its core (31.405 um), 1.5 um, the latch and buffer's core (17.71 um) and 8.6 um of rings, 34.88 x 59.215 um, 2065.4 um2 (a sum, not a drawing). The stretch row of 1500 um2 prints its miss; each stage alone is near its own floorplan sum (1395.4 um2 and 534.5 um2).

| Check | Result (`signoff run signoff/comparator.toml`, 2026-12-25 21:49 UTC) |
| --- | --- |
| DRC, LVS, PEX, rebuilt | pass |
| LEF | lef/comparator.lef, written by `make views` from the drawn cell (each port's pin is the merged metal under its label), passes signoff's lef and rebuilt checks (`signoff run signoff/comparator.toml --only lef,rebuilt`, 22:04 UTC) |
| centroid, `make` | the preamplifier's pair and load and the latch's three pairs, each turned and moved to where it stands: offset 0.0 nm |
| rings, `make` | the preamplifier's tie and isolation rings and the latch's tie ring pass |
| routes, `make` | the route's halves 1455 nm each, difference 0.0 nm, shields at the gap along both |
| latchup, wide metal, `make` | pass, worst N+ to tie 3.938 um |
| wiring | 132.4 fF, printed as a goal without a bound |

tests/test_comparator.py checks the netlist, the latch's placement and axis, the own checks on the drawn block, and that a route half 10 nm longer than its mirror fails the routes check.

## Measured

The benches load each output with 5 fF and feed IBIAS 10 uA from VDD. delay and power drive CLK at 500 MHz with 30 ps edges. delay holds 5 mV of overdrive five decisions at a time, + + + + + - - - - - twice, and measures from CLK at 50 % to the last 50 % crossing of either output, each output ending on its side (gilvar.measure). power runs 32 alternating decisions at 5 mV and counts every current from VDD and VDD times the CLK source's positive charge a cycle. preamp_ac probes the preamplifier's outputs P and N inside the block with CLK low. Runs of 2026-12-25 21:49 UTC, extracted:

| Corner | VCM | Delay, worse sign | + | - | First decision | Latch, buffer | Power | Preamp gain |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | 232.7 ps | 232.7 ps | 184.2 ps | 231.4 ps | 100.7 ps, 132.0 ps | 183.6 uW | 16.20 dB |
| ss, 1.08 V, 80 C | 0.95 V | 426.4 ps | 426.4 ps | 322.9 ps | 416.8 ps | 165.1 ps, 261.3 ps | 150.4 uW | 15.96 dB |
| ff, 1.32 V, -20 C | 0.95 V | 328.2 ps | 328.2 ps | 118.9 ps | 259.9 ps | 69.7 ps, 258.5 ps | 221.7 uW | 16.40 dB |
| res_low_hot | 0.95 V | not run | | | | | not run | 14.17 dB |
| ss, 1.08 V, -20 C | 0.95 V | 487.2 ps | 487.2 ps | 351.5 ps | 452.8 ps | 175.8 ps, 311.4 ps | not run | not run |
| tt, 1.2 V, 27 C | 1.10 V | 224.3 ps | 224.3 ps | 181.6 ps | 223.3 ps | 99.6 ps, 124.7 ps | 189.8 uW | 17.28 dB |
| ss, 1.08 V, 80 C | 1.10 V | 405.9 ps | 405.9 ps | 317.4 ps | 399.2 ps | 163.2 ps, 242.7 ps | 156.1 uW | 16.89 dB |
| ff, 1.32 V, -20 C | 1.10 V | 241.2 ps | 241.2 ps | 117.6 ps | 140.8 ps | 69.0 ps, 172.3 ps | 228.3 uW | 17.66 dB |
| res_low_hot | 1.10 V | not run | | | | | not run | 15.14 dB |
| ss, 1.08 V, -20 C | 1.10 V | 438.1 ps | 438.1 ps | 336.0 ps | 414.8 ps | 167.6 ps, 270.5 ps | not run | not run |

The power row (250 uW) holds at every locked corner, 221.7 uW at worst and 228.3 uW at 1.10 V. The preamp_gain row (12 dB) holds, 14.17 dB at res_low_hot, and 15.14 dB there at 1.10 V. The delay row (350 ps) is met at typical and fast_cold and missed at slow_hot by 76 ps, so it stands pending with its best figure. At 1.10 V and at ss, 1.08 V, -20 C the project's delay rows are printed as stretch rows: the pending list may hold only the locked rows, and the locked delay row is itself open.

The + sign is the slower at every corner, by 43 ps to 209 ps: at fast_cold 328.2 ps against 118.9 ps, where the buffer takes 258.5 ps of it. 5 mV at the input is about 32 mV at the latch at typical, and a systematic offset of the latch and buffer of some millivolts at the latch, such as the +9.0 mV that the extracted block showed at ss and -20 C (Latch and buffer note), shifts the effective overdrive against one sign. That offset has not been measured in this block. Inside the block the preamplifier's pole is lower than alone: 833.6 MHz at typical and 730.3 MHz at ss and 80 C, against 1127 MHz and 980 MHz, because the exits, the route and the latch's input wiring load P and N: they carry 12.06 fF and 11.51 fF of wiring in the block (the extracted netlist of 21:49 UTC), against 5.59 fF and 5.74 fF on the stage alone, 0.55 fF apart where the stage alone was 0.15 fF. Its settling has not been measured inside the block.

## Ripple

benches/ripple.sp runs 32 decisions at +2 mV and -2 mV alternating with 30 mV peak to peak of 100 MHz on VDD, from start phases of 0 and 36 degrees, and gilvar.ripple counts the decisions whose outputs are not one high and one low on the input's side, and prints the least output difference at the end of a high phase taken with the cycle's sign (its tests check 0.9 V by hand against two cycles in either order). `signoff run signoff/comparator.toml --only spec` (22:05 UTC, extracted): 16 wrong decisions at every corner and phase, every + cycle decided -; the least margin is -0.29 V at slow_hot and -1.34 V at fast_cold.

The ripple is not the cause. Scratch runs at typical without ripple (22:08 UTC, on the extracted netlist of 21:49 UTC): +2 mV held for eight decisions is decided - every time, and +-3 mV and +-4 mV alternating are decided right. The block has a systematic offset of 2 mV to 3 mV at its input against +, which the 5 mV delay bench also shows as the + sign's longer delay. At the preamplifier's gain of 6.5 that is 13 mV to 20 mV at the latch.

The latch and buffer's drawing sets it. A rising staircase from -3 mV to +3 mV in 0.5 mV steps, two decisions a step, at typical (scratch runs, 22:36 UTC), switches to + at these steps:

| Netlists | First step decided + twice |
| --- | --- |
| the comparator, extracted | +3.0 mV |
| the comparator, schematic | +0.5 mV (+0.0 mV decided once) |
| the preamplifier extracted, the latch and buffer in schematic | +0.5 mV |
| the preamplifier in schematic, the latch and buffer extracted | +3.0 mV |
| both extracted on their own, joined without the route | +3.0 mV (once) |

So the preamplifier, its exits and the route add nothing to speak of, and the extracted latch and buffer adds about 2.5 mV. The latch of candidate 5e does not reset PA and PB, and it is very sensitive to their balance: 1.4 fF added to PA alone in the schematic makes every step from -3 mV to +3 mV decide -, 1.4 fF on PB alone every step decide +, and 1 fF on SA or on SB moves the switch by about 2.5 mV either way (scratch runs, 22:37 UTC). The extracted latch and buffer carries 6.8 fF on PA and 5.4 fF on PB (Latch and buffer note), and PA's excess is the sign that the block shows. The fix belongs to the latch and buffer's drawing, PA and PB balanced to a small fraction of a femtofarad; it is not made here. The row stands pending with its figure.

## Time

`taskset -c 0,1 signoff run signoff/comparator.toml` took 231 s on two cores (2026-12-25 21:52 UTC), nearly all of it the spec group: 8 delay runs, 6 power runs and 8 AC runs at their corners. The Gilvar architecture (section Build and CI) gives 3 minutes to the comparator without spec and 9 minutes to the benches other than offset; the two together took under 4 minutes. The offset and ripple benches, which the budget weighs most, are not built.

## Open items

- The delay row at slow_hot (426.4 ps against 350 ps), and the delay at ss and -20 C (487.2 ps) and at 1.10 V at slow_hot (405.9 ps), printed.
- The + sign's longer delay and its cause: the latch and buffer's systematic offset inside the block is not measured.
- The ripple row: 16 wrong decisions of 32, from a systematic offset of 2 mV to 3 mV that the latch and buffer's unequal PA and PB set.
- The offset, kickback and PSRR benches, and the half_emitter fault (the next issue).
- One ring set shared by the two stages, not tried; the area stretch row prints 2149.1 um2 against 1500 um2.
- The comparator's symbol, model and datasheet (the hand-over views issue).
