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

| Check | Result (`signoff run signoff/comparator.toml`, 2026-12-26 11:35 UTC) |
| --- | --- |
| DRC, LVS, PEX, LEF, rebuilt | pass; lef/comparator.lef is written by `make views` from the drawn cell (each port's pin is the merged metal under its label) |
| centroid, `make` | the preamplifier's pair and load and the latch's three pairs, each turned and moved to where it stands: offset 0.0 nm |
| rings, `make` | the preamplifier's tie and isolation rings and the latch's tie ring pass |
| routes, `make` | the route's halves 1455 nm each, difference 0.0 nm, shields at the gap along both |
| latchup, wide metal, `make` | pass, worst N+ to tie 3.938 um |
| wiring | 132.0 fF, printed as a goal without a bound |

tests/test_comparator.py checks the netlist, the latch's placement and axis, the own checks on the drawn block, and that a route half 10 nm longer than its mirror fails the routes check.

## Measured

The benches load each output with 5 fF and feed IBIAS 10 uA from VDD. delay, step and power drive CLK at 500 MHz with 30 ps edges and change the input at each CLK fall. delay holds 5 mV of overdrive five decisions at a time, + + + + + - - - - - twice, and then takes +100, -5, -100 and +5 mV, so that each sign also meets its first 5 mV decision right after one of 100 mV of the other sign. gilvar.measure times every 5 mV decision from CLK at 50 % to the last 50 % crossing of either output, leaves the two 100 mV decisions untimed, and fails the run when any decision ends on the wrong side or unresolved at the CLK fall. step runs 16 decisions, 5 mV of each sign after 100, 50, 20 and 5 mV of the other (+100, -5, +50, -5, +20, -5, +5, -5, -100, +5, -50, +5, -20, +5, -5, +5 mV), and the project's row step_decisions counts those wrong or unresolved at the CLK fall (gilvar.ripple), at most 0. power runs 32 alternating decisions at 5 mV and counts every current from VDD and VDD times the CLK source's positive charge a cycle. preamp_ac probes the preamplifier's outputs P and N inside the block with CLK low. threshold is described in the next section. tests/test_step.py runs the delay and step decks on a stand-in comparator of known threshold: the inputs at each CLK rise must be the stated ones, a threshold of -4 mV or +4 mV leaves every step decision right, one of -6 mV or +6 mV makes the five 5 mV decisions of the other sign wrong and fails the delay run naming each wrong cycle, and the delay matches a hand calculation of the stand-in's two time constants (165.3 ps).

Runs of `signoff run signoff/comparator.toml`, 2026-12-26 11:15 UTC, extracted. Held is the worst of the decisions held five at a time, and the two step columns are the first 5 mV decision after 100 mV of the other sign:

| Corner | VCM | Delay | Held | -5 mV after +100 mV | +5 mV after -100 mV | Latch, buffer | Step decisions wrong | Power | Preamp gain |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | 239.3 ps | 228.8 ps | 239.3 ps | 238.3 ps | 98.9 ps, 140.4 ps | 0 | 160.6 uW | 16.02 dB |
| ss, 1.08 V, 80 C | 0.95 V | 433.3 ps | 399.6 ps | 433.3 ps | 433.1 ps | 162.9 ps, 270.4 ps | 0 | 131.3 uW | 15.83 dB |
| ff, 1.32 V, -20 C | 0.95 V | 150.1 ps | 146.7 ps | 150.1 ps | 149.0 ps | 68.1 ps, 82.0 ps | 0 | 193.4 uW | 16.15 dB |
| ff, 1.32 V, 80 C (fast_hot) | 0.95 V | 147.5 ps | 146.0 ps | 147.5 ps | 147.3 ps | 69.0 ps, 78.6 ps | 0 | 211.6 uW | not run |
| tt, 1.08 V, -20 C (typical_low_cold) | 0.95 V | 335.7 ps | 316.0 ps | 335.7 ps | 333.1 ps | 133.6 ps, 202.0 ps | 0 | not run | not run |
| res_low_hot | 0.95 V | not run | | | | | not run | not run | 13.99 dB |
| ss, 1.08 V, -20 C | 0.95 V | 478.5 ps | 435.3 ps | 478.5 ps | 470.6 ps | 169.8 ps, 308.7 ps | not run | not run | not run |
| tt, 1.2 V, 27 C | 1.10 V | 233.3 ps | 222.5 ps | 233.2 ps | 233.3 ps | 98.6 ps, 134.6 ps | 0 | 166.0 uW | 17.15 dB |
| ss, 1.08 V, 80 C | 1.10 V | 423.1 ps | 386.1 ps | 421.2 ps | 423.1 ps | 163.9 ps, 259.2 ps | 0 | 136.1 uW | 16.79 dB |
| ff, 1.32 V, -20 C | 1.10 V | 146.9 ps | 143.3 ps | 146.9 ps | 146.3 ps | 67.7 ps, 79.2 ps | 0 | 199.7 uW | 17.48 dB |
| ff, 1.32 V, 80 C (fast_hot) | 1.10 V | 146.4 ps | 144.5 ps | 146.3 ps | 146.4 ps | 69.3 ps, 77.1 ps | 0 | 217.1 uW | not run |
| tt, 1.08 V, -20 C (typical_low_cold) | 1.10 V | 319.7 ps | 299.5 ps | 319.7 ps | 319.0 ps | 131.3 ps, 188.4 ps | 0 | not run | not run |
| res_low_hot | 1.10 V | not run | | | | | not run | not run | 14.99 dB |
| ss, 1.08 V, -20 C | 1.10 V | 445.3 ps | 402.6 ps | 445.3 ps | 441.5 ps | 165.2 ps, 280.1 ps | not run | not run | not run |

Latch, buffer are the latch and buffer times of the worst decision. The step row holds at its five corners and both ends of the input range: no decision is wrong or unresolved, and the least output difference at a CLK fall, taken with the decision's sign, is 1.05 V, at slow_hot and 0.95 V. The power row (250 uW) holds at its four corners, 217.1 uW at worst, at fast_hot and 1.10 V, and the project's power_threshold row (250 uW) holds there too, 236.6 uW at worst (next section). The preamp_gain row (12 dB) holds, 13.99 dB at res_low_hot. The delay row (350 ps) is met at typical, fast_cold, fast_hot and typical_low_cold, 335.7 ps at worst at typical_low_cold and 0.95 V, and missed at slow_hot, 433.3 ps at 0.95 V, so it stands pending with its figure. At ss, 1.08 V, -20 C the project's delay row is printed as a stretch row: the pending list may hold only the locked rows, and the locked delay row is itself open.

At every point the slowest decision is a step one, 1.5 ps to 43.2 ps slower than the held decisions. A large decision moves the next threshold towards its own sign: scratch bisections on the same drawing (0.19 mV steps, 11:10 UTC) put the threshold after +100 mV and after -100 mV at -1.22 mV and +0.84 mV at fast_hot and 0.95 V, -1.41 mV and +1.41 mV at slow_hot and 0.95 V, so at the five points bisected a 5 mV step keeps at least 3.6 mV of its overdrive. The two signs are within 8 ps of each other at every point, because the block's own threshold lies within 0.2 mV of zero (next section). Inside the block the preamplifier's outputs P and N carry 13.11 fF and 12.27 fF of wiring (the extracted netlist of 11:15 UTC). Its settling has not been measured inside the block.

## Power at the threshold

A flash comparator sits at its own threshold whenever the signal is near its tap, and there the latch regenerates slowly: SA and SB hang near mid-rail for several hundred picoseconds, while the latch's cross-coupled PMOS and both buffers conduct. The project's row power_threshold holds the power row's bar there. gilvar.threshold runs benches/threshold.sp (the power bench's circuit, with one input a cycle) in ngspice on the extracted block:

- It finds the threshold after a decision of each sign by bisection: a run is one decision at 20 mV of that sign and then one at the trial input, decided by the sign of OUTP - OUTN at the CLK fall. The search starts from -12 mV and +12 mV, which must be decided - and +, and halves the bracket 9 times, to 47 uV.
- The block's threshold is the midpoint of the two.
- It then holds the input at the threshold and 0.2 mV below and above it, ten decisions each after one 20 mV decision of the other side (+ before the threshold itself), counts power over the ten held cycles as the power bench counts it, and prints the worst of the three as power_uw.

| Corner | VCM | Threshold | After a + | After a - | Below, at, above | Worst |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | -0.07 mV | -0.40 mV | +0.26 mV | 165.2, 164.4, 165.1 uW | 165.2 uW |
| ss, 1.08 V, 80 C | 0.95 V | 0.00 mV | -0.21 mV | +0.21 mV | 130.2, 130.2, 130.2 uW | 130.2 uW |
| ff, 1.32 V, -20 C | 0.95 V | -0.16 mV | -0.49 mV | +0.16 mV | 211.4, 213.5, 211.4 uW | 213.5 uW |
| ff, 1.32 V, 80 C | 0.95 V | -0.14 mV | -0.45 mV | +0.16 mV | 229.7, 230.5, 229.8 uW | 230.5 uW |
| tt, 1.2 V, 27 C | 1.10 V | 0.00 mV | -0.35 mV | +0.35 mV | 171.8, 171.0, 172.1 uW | 172.1 uW |
| ss, 1.08 V, 80 C | 1.10 V | +0.05 mV | -0.21 mV | +0.30 mV | 135.4, 135.4, 135.5 uW | 135.5 uW |
| ff, 1.32 V, -20 C | 1.10 V | -0.09 mV | -0.45 mV | +0.26 mV | 218.4, 221.4, 218.4 uW | 221.4 uW |
| ff, 1.32 V, 80 C | 1.10 V | -0.07 mV | -0.40 mV | +0.26 mV | 235.7, 236.6, 235.4 uW | 236.6 uW |

The threshold lies within 0.2 mV of zero at every point, and a 20 mV decision moves the next one by at most 0.5 mV.

The search is checked against a second simulation in tests/test_threshold.py: on the schematic block at typical and 0.95 V with 2 mV in series with INP, staircases of 0.1 mV steps rising from below and falling from above must switch within one step of the thresholds that the search found after a - and after a + decision. Its other tests run the search against a model comparator with thresholds of 3.7 mV and 4.1 mV in both orders, put the threshold just inside and just outside each end of the search, count the held power against a hand calculation (10 uA from 1.2 V is 12 uW, with the opening cycle left out), take the worst of unequal powers in both orders, and fail on equal outputs at the CLK fall, a missing column, a missing header or a netlist without the comparator.

## Ripple

benches/ripple.sp runs 32 decisions at +2 mV and -2 mV alternating with 30 mV peak to peak of 100 MHz on VDD, from start phases of 0 and 36 degrees, and gilvar.ripple counts the decisions whose outputs are not one high and one low on the input's side, and prints the least output difference at the end of a high phase taken with the cycle's sign (its tests check 0.9 V by hand against two cycles in either order). In the run of 11:15 UTC (extracted) every decision is right at all three corners and both phases; the least margin is 1.17 V at typical, 0.90 V at slow_hot and 1.31 V at fast_cold.

The threshold that the ripple row needs is set by the extracted latch and buffer, whose latch nodes must be balanced to a fraction of a femtofarad. Its NMOS latch pair is drawn DABBAD, each unit of one finger with its source column on one side and its drain column on the other, and the B units are turned so that where an A unit meets a B unit the facing columns are both drains, SA beside SB, while PB faces PB at the axis (latch_buffer.facing). A drain of one side beside a source of the other would couple one latch node to the other side's inner node alone. SA and SB couple 0.30 fF and 0.18 fF to PB and PA and carry 15.42 fF and 15.20 fF (the extracted netlist of 11:15 UTC). PA and PB are not yet alike, 7.02 fF against 5.53 fF, because PA's outer columns face the dummies and PB's face each other (Latch and buffer note, section Memory and offset).

## Time

In `.ci/run` on a clean clone of commit 9d04888 under `taskset -c 0,1` (2026-12-26, finished 12:10 UTC), the comparator's spec group took 1208 s on the two cores, and the whole run 1567 s. On six cores it took 467 s, and the whole run 720 s. The threshold bench is 25 ngspice runs a point, 2 minutes 54 s for one point on one core (fast_hot and 1.10 V, 06:27 UTC), and runs at eight points. The delay bench runs 24 decisions at twelve points, and the step, power, ripple and AC benches add 32 runs. The Gilvar architecture (section Build and CI) gives 3 minutes to the comparator without spec and 9 minutes to the benches other than offset, which the threshold bench overruns. The offset bench, which the budget weighs most, is not built.

## Open items

- The delay row at slow_hot (433.3 ps at 0.95 V and 423.1 ps at 1.10 V against 350 ps), and the delay at ss, 1.08 V, -20 C (478.5 ps), printed.
- PA and PB of the latch are not yet alike (7.02 fF and 5.53 fF), and the latch and buffer alone switches at +3.0 mV at its own input at both slow corners (Latch and buffer note, section Memory and offset).
- The offset, kickback and PSRR benches, and the half_emitter fault.
- One ring set shared by the two stages, not tried; the area stretch row prints 2156.1 um2 against 1500 um2.
- The comparator's symbol, model and datasheet.
