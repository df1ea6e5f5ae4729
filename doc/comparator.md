# Comparator

comparator is the block of the brief: the preamplifier and the latch and buffer on one vertical axis, the preamplifier's outputs carried to the latch's inputs by one shielded route whose halves are mirror images (gilvar/blocks/comparator.py, cells/comparator.spice). Its netlist is written from the same objects as its layout: the two stages' subcircuits, then `Xpreamp INP INN P N IBIAS VDD VSS comparator_preamp` and `Xlatch P N CLK OUTP OUTN VDD VSS latch_buffer`.

| Port | Direction | Level | Net |
| --- | --- | --- | --- |
| INP, INN | input | common mode 0.95 V to 1.10 V | the preamplifier's bases |
| CLK | input | 0 to VDD | high evaluates, low resets; the latch's tail and resets directly |
| IBIAS | input | 10 uA into the pin | the preamplifier's tail reference |
| OUTP, OUTN | output | 0 to VDD | the buffers' outputs; valid at the falling edge of CLK, OUTP high where INP exceeds INN and OUTN otherwise, both low in reset. Early in evaluation the losing output can pass VDD/2 before it falls back, so the outputs are sampled at the CLK fall, never taken as edges. |
| VDD, VSS | supply | 1.08 V to 1.32 V | |

## Floorplan

![comparator as built](images/comparator.png)

comparator as built (rendered by `build/venv/bin/python scripts/render.py build/gds/comparator.gds doc/images/comparator.png 480 820`).

The preamplifier stands at the bottom inside its tie ring and isolation ring. It is drawn as comparator_preamp, the stage of the Preamplifier note with exits: OUTP and OUTN also rise on Metal5 from the collector bars through the gap between the load and the feed row to the cell's top edge, 0.4 um either side of the gap's centre. The latch and buffer stands 1.5 um above it, turned upside down so that its input row faces the preamplifier, its own axis on the exits' axis. The route runs on Metal4, its halves 1.1 um either side of the axis with 0.3 um gaps to 0.4 um shields. At its start each exit drops on a via stack to a Metal3 jog, which turns out under its half and rises into it, so that the net goes on in other metal beyond the route's end; the two jogs are mirror images. At its end each half rises to Metal5 and runs to its input net's landing on the latch's input row. INP's and INN's tracks both run the input pair's width, so both stubs run straight, but P's is 0.84 um longer, because INN's track lies two levels nearer the preamplifier than INP's. The shields are strapped on Metal5 at the preamplifier's end, and the strap runs out to the left, down to the preamplifier's tie ring and up to the latch's. VDD runs from the latch's PMOS row down the right to the preamplifier's isolation ring.

The floorplan sums: with a ring set for each stage, as built, the preamplifier's width, 34.88 um, by the preamplifier (41.205 um) and the latch and buffer (19.11 um) with 1.5 um between them, 34.88 x 61.815 um, 2156.1 um2. One ring set shared by both stages was not drawn. By the same ring widths and gaps it would save about 2.4 um of height, 84 um2 (a sum, not a drawing). The stretch row of 1500 um2 prints its miss.

| Check | Result (`signoff run signoff/comparator.toml`, 2026-12-26 07:40 UTC) |
| --- | --- |
| DRC, LVS, PEX, LEF, rebuilt | pass; lef/comparator.lef is written by `make views` from the drawn cell (each port's pin is the merged metal under its label) |
| centroid, `make` | the preamplifier's pair and load and the latch's three pairs, each turned and moved to where it stands: offset 0.0 nm |
| rings, `make` | the preamplifier's tie and isolation rings and the latch's tie ring pass |
| routes, `make` | the route's halves 1455 nm each, difference 0.0 nm, shields at the gap along both |
| latchup, wide metal, `make` | pass, worst N+ to tie 3.938 um |
| wiring | 132.9 fF, printed as a goal without a bound |

tests/test_comparator.py checks the netlist, the latch's placement and axis, the own checks on the drawn block, and that a route half 10 nm longer than its mirror fails the routes check.

## Measured

The benches load each output with 5 fF and feed IBIAS 10 uA from VDD. delay and power drive CLK at 500 MHz with 30 ps edges. delay holds 5 mV of overdrive five decisions at a time, + + + + + - - - - - twice, and measures from CLK at 50 % to the last 50 % crossing of either output, each output ending on its side (gilvar.measure). power runs 32 alternating decisions at 5 mV and counts every current from VDD and VDD times the CLK source's positive charge a cycle. preamp_ac probes the preamplifier's outputs P and N inside the block with CLK low. threshold is described in the next section. Runs of `signoff run signoff/comparator.toml`, 2026-12-26 07:40 UTC, extracted:

| Corner | VCM | Delay, worse sign | + | - | First decision | Latch, buffer | Power | Power at the threshold | Preamp gain |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | 263.1 ps | 201.1 ps | 263.1 ps | 195.3 ps | 107.3 ps, 155.8 ps | 161.8 uW | 168.7 uW | 16.02 dB |
| ss, 1.08 V, 80 C | 0.95 V | 449.2 ps | 348.7 ps | 449.2 ps | 331.2 ps | 171.8 ps, 277.4 ps | 132.1 uW | 131.5 uW | 15.83 dB |
| ff, 1.32 V, -20 C | 0.95 V | 171.0 ps | 131.1 ps | 171.0 ps | 128.6 ps | 74.8 ps, 96.1 ps | 195.6 uW | 215.1 uW | 16.15 dB |
| ff, 1.32 V, 80 C (fast_hot) | 0.95 V | not run | | | | | 217.3 uW | 231.8 uW | not run |
| res_low_hot | 0.95 V | not run | | | | | not run | not run | 13.99 dB |
| ss, 1.08 V, -20 C | 0.95 V | 482.8 ps | 363.0 ps | 482.8 ps | 335.1 ps | 177.0 ps, 305.8 ps | not run | not run | not run |
| tt, 1.2 V, 27 C | 1.10 V | 247.5 ps | 198.1 ps | 247.5 ps | 193.1 ps | 104.8 ps, 142.7 ps | 166.9 uW | 175.5 uW | 17.15 dB |
| ss, 1.08 V, 80 C | 1.10 V | 420.3 ps | 342.4 ps | 420.3 ps | 328.5 ps | 167.7 ps, 252.6 ps | 137.0 uW | 136.7 uW | 16.79 dB |
| ff, 1.32 V, -20 C | 1.10 V | 161.7 ps | 129.4 ps | 161.7 ps | 127.1 ps | 73.4 ps, 88.4 ps | 201.1 uW | 222.3 uW | 17.48 dB |
| ff, 1.32 V, 80 C (fast_hot) | 1.10 V | not run | | | | | 219.9 uW | 237.7 uW | not run |
| res_low_hot | 1.10 V | not run | | | | | not run | not run | 14.99 dB |
| ss, 1.08 V, -20 C | 1.10 V | 429.1 ps | 347.6 ps | 429.1 ps | 328.0 ps | 166.6 ps, 262.5 ps | not run | not run | not run |

The power row (250 uW) holds at its four corners and both ends of the input range, 219.9 uW at worst, at fast_hot and 1.10 V. The project's power_threshold row (250 uW) holds there too, 237.7 uW at worst, also at fast_hot and 1.10 V. The preamp_gain row (12 dB) holds, 13.99 dB at res_low_hot. The delay row (350 ps) is met at typical and fast_cold and missed at slow_hot by 99 ps, so it stands pending with its best figure. At 1.10 V and at ss, 1.08 V, -20 C the project's delay rows are printed as stretch rows: the pending list may hold only the locked rows, and the locked delay row is itself open.

The - sign is the slower at every corner, by 32 ps to 120 ps, because the block's own threshold lies 1.6 mV to 4.8 mV below zero (next section), which takes that much of the overdrive of every - decision. At 5 mV the losing output stays below VDD / 2 at every corner run, 0.58 V at most at fast_cold against 0.66 V. Inside the block the preamplifier's pole is 689.4 MHz at typical and 602.0 MHz at ss and 80 C, because the exits, the route and the latch's input wiring load P and N: they carry 13.12 fF and 12.27 fF of wiring in the block (the extracted netlist of 07:40 UTC). Its settling has not been measured inside the block.

## Power at the threshold

A flash comparator sits at its own threshold whenever the signal is near its tap, and there the latch regenerates slowly: SA and SB hang near mid-rail for several hundred picoseconds, while the latch's cross-coupled PMOS and both buffers conduct. The project's row power_threshold holds the power row's bar there. gilvar.threshold runs benches/threshold.sp (the power bench's circuit, with one input a cycle) in ngspice on the extracted block:

- It finds the threshold after a decision of each sign by bisection: a run is one decision at 20 mV of that sign and then one at the trial input, decided by the sign of OUTP - OUTN at the CLK fall. The search starts from -12 mV and +12 mV, which must be decided - and +, and halves the bracket 9 times, to 47 uV.
- The block's threshold is the midpoint of the two.
- It then holds the input at the threshold and 0.2 mV below and above it, ten decisions each after one 20 mV decision of the other side (+ before the threshold itself), counts power over the ten held cycles as the power bench counts it, and prints the worst of the three as power_uw.

| Corner | VCM | Threshold | After a + | After a - | Below, at, above | Worst |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | -2.95 mV | -3.30 mV | -2.60 mV | 168.7, 166.6, 166.2 uW | 168.7 uW |
| ss, 1.08 V, 80 C | 0.95 V | -1.97 mV | -2.18 mV | -1.76 mV | 131.5, 131.3, 131.4 uW | 131.5 uW |
| ff, 1.32 V, -20 C | 0.95 V | -3.82 mV | -4.15 mV | -3.49 mV | 210.5, 214.3, 215.1 uW | 215.1 uW |
| ff, 1.32 V, 80 C | 0.95 V | -4.80 mV | -5.13 mV | -4.48 mV | 228.6, 231.8, 231.5 uW | 231.8 uW |
| tt, 1.2 V, 27 C | 1.10 V | -2.39 mV | -2.74 mV | -2.04 mV | 175.5, 173.2, 173.1 uW | 175.5 uW |
| ss, 1.08 V, 80 C | 1.10 V | -1.59 mV | -1.85 mV | -1.34 mV | 136.7, 136.5, 136.5 uW | 136.7 uW |
| ff, 1.32 V, -20 C | 1.10 V | -3.09 mV | -3.45 mV | -2.74 mV | 217.8, 222.3, 222.2 uW | 222.3 uW |
| ff, 1.32 V, 80 C | 1.10 V | -4.10 mV | -4.43 mV | -3.77 mV | 234.6, 237.7, 237.2 uW | 237.7 uW |

The search is checked against a second simulation in tests/test_threshold.py: on the schematic block at typical and 0.95 V with 2 mV in series with INP, staircases of 0.1 mV steps rising from below and falling from above must switch within one step of the thresholds that the search found after a - and after a + decision. Its other tests run the search against a model comparator with thresholds of 3.7 mV and 4.1 mV in both orders, put the threshold just inside and just outside each end of the search, count the held power against a hand calculation (10 uA from 1.2 V is 12 uW, with the opening cycle left out), take the worst of unequal powers in both orders, and fail on equal outputs at the CLK fall, a missing column, a missing header or a netlist without the comparator.

## Ripple

benches/ripple.sp runs 32 decisions at +2 mV and -2 mV alternating with 30 mV peak to peak of 100 MHz on VDD, from start phases of 0 and 36 degrees, and gilvar.ripple counts the decisions whose outputs are not one high and one low on the input's side, and prints the least output difference at the end of a high phase taken with the cycle's sign (its tests check 0.9 V by hand against two cycles in either order). In the run of 07:40 UTC (extracted) every decision is right at slow_hot at both phases, least margin 0.41 V, and at typical and fast_cold 16 of 32 are wrong at both phases, every -2 mV cycle decided +, least margin -1.15 V and -1.34 V.

The ripple is not the cause. The block's own threshold lies at -2.4 mV to -3.8 mV at typical and fast_cold, below the -2 mV of the row, and at -1.6 mV to -2.0 mV at slow_hot, just above it. The threshold is set by the extracted latch and buffer. On the drawing before its rows were mirrored, scratch staircases at typical put the extracted comparator's switching point at +3.0 mV against +0.5 mV in schematic, and joining the extracted stages in either combination showed that the preamplifier, its exits and the route add nothing to speak of. The latch of candidate 5e does not reset PA and PB, and in schematic 1.4 fF on PA or PB alone, or 1 fF on SA or SB, moves its switching point by about 2.5 mV or more. The mirrored drawing brought PA and PB to 7.05 fF and 6.68 fF and their couplings to CLK and TAIL within 0.1 fF of each other, but SA carries 16.01 fF against SB's 14.77 fF, and SA couples 1.39 fF to PB where SB couples less than 0.7 fF to PA (the extracted netlist of 07:40 UTC). The row stands pending with its figure.

## Time

In `.ci/run` on a clean clone under `taskset -c 0,1` (2026-12-26 08:15 UTC), the comparator's spec group took 819 s on the two cores, and the whole run 1092 s. The threshold bench is 25 ngspice runs a point, 2 minutes 54 s for one point on one core (fast_hot and 1.10 V, 06:27 UTC), and runs at eight points, so it takes most of the 819 s; the delay, power, ripple and AC benches add 30 runs. The Gilvar architecture (section Build and CI) gives 3 minutes to the comparator without spec and 9 minutes to the benches other than offset, which the threshold bench overruns. The offset bench, which the budget weighs most, is not built.

## Open items

- The delay row at slow_hot (449.2 ps against 350 ps), and the delay at ss and -20 C (482.8 ps) and at 1.10 V at slow_hot (420.3 ps), printed.
- The block's threshold of -1.6 mV to -4.8 mV, which makes the - sign slower and breaks the ripple row at typical and fast_cold: SA and SB of the latch and buffer are not yet balanced.
- The offset, kickback and PSRR benches, and the half_emitter fault.
- One ring set shared by the two stages, not tried; the area stretch row prints 2156.1 um2 against 1500 um2.
- The comparator's symbol, model and datasheet.
