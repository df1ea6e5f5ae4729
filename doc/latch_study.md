# Latch and buffer study

The delay row (350 ps after extraction at every corner, from the CLK pin, 5 mV overdrive, 5 fF) binds at the slow corner, and the latch and its output buffers take most of it. This note compares two single-clock latches, the latch of the single-clock comparator of Study and Design of Comparators for High-Speed ADCs (section 3.3) and the StrongARM, each with that thesis's self-biased output buffers (section 2.4.3). They run in schematic with the kit's models against a bar of 280 ps at both slow temperatures and 111 uW at the fast corner for latch, buffers and CLK. The candidates are first measured with 28 mV at the latch input at four corners, then against the signal and common mode at the latch input, for robustness and for their own offset, and the note ends in the choice of latch, buffer and sizes and the signal that the preamplifier must give.

## Circuits

Both latches reset with their sensing nodes SA and SB high while CLK is low and regenerate while CLK is high. CLK drives the tail and the reset devices directly, with no clock buffer.

| Device | Thesis latch (benches/studies/latch/thesis.sp) | StrongARM (benches/studies/latch/strongarm.sp) |
| --- | --- | --- |
| input pair | NMOS, gates on the latch inputs, drains PA and PB, sources on the tail | the same |
| cross-coupled NMOS | drains SA and SB, sources PA and PB | the same |
| cross-coupled PMOS | none | drains SA and SB, sources on VDD |
| tail | NMOS, gate CLK | the same |
| reset | PMOS on SA and SB, and weak PMOS on PA and PB, gates CLK | the same |
| equalising switch | PMOS between SA and SB, gate CLK | none |

With no PMOS pair, the thesis latch pulls one sensing node to VSS and leaves the other where regeneration cut it off, at 0.60 V to 0.68 V at ss when CLK falls (the StrongARM's stays within 5 mV of VDD).

Each output has one buffer (benches/studies/latch/buffer.sp): a self-biased differential amplifier, an NMOS and a PMOS pair whose tails are both driven from the amplifier's own bias node, followed by an inverter pair into 5 fF. OUTP's amplifier takes SB on its non-inverting input and SA on its inverting input, OUTN's the other way round, so OUTP rises when SA falls (INP above INN).

While both latch inputs of the amplifier sit at VDD in reset, its PMOS devices are off and its NMOS tail's gate would float, so it would hold the last decision. Two series NMOS from the NMOS tail's drain to VSS, gated by SA and SB, hold that node low during reset, which pulls the amplifier's output and its bias node low and both outputs low, with no second clock. In OUTP's buffer SA gates the upper device and in OUTN's buffer SB does, so each latch node sees the same load. With both buffers stacked the same way, the two signs differed by 5 ps.

## Bench

benches/studies/latch/bench.sp is filled in by scripts/latch_study.py for each sizing and corner.

- VDD of the corner, CLK at 500 MHz with 30 ps edges from 0 to VDD, first rise at 1 ns.
- Each latch input behind 8.5 kohm from a source at VDD - 0.17 V, +14 mV or -14 mV by the decision's sign (28 mV differential) unless a table names another signal or common mode, switched at each CLK fall.
- 20 decisions in the order + + - - + - + + + - - - + - - + + - + -, so that every sign follows both a repeat and a change.
- Maximum step 5 ps, one ngspice thread per run.

gilvar/measure.py reads the waveforms and gives, per decision:

| Figure | Definition |
| --- | --- |
| delay | CLK at 50 % to the last 50 % crossing of either output before CLK falls, with the final state checked (OUTP high for +, OUTN high for -) |
| latch | CLK at 50 % to the first 50 % crossing of SA or SB |
| buffer | delay minus latch |
| tau | least-squares fit of ln(abs(SA - SB)) over its first passage from 2.5 % to 20 % of VDD |
| levels | every node that loads the latch, 20 ps before each CLK rise |
| power | mean current from VDD times VDD, plus VDD times the positive charge that the CLK source delivers per cycle times 500 MHz |

A decision that does not cross, or that ends in the wrong state, fails the run rather than giving a number. The tables give the worst decision of the 20.

## Sizings

All lengths are 0.13 um. Widths are totals in um, fingers in parentheses.

| Sizing | Latch | Input pair | Cross NMOS | Cross PMOS | Tail | Reset SA, SB | Equaliser | Reset PA, PB | Buffer |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| t1 | thesis | 2 (2) | 1 | | 4 (2) | 0.5 | 0.5 | 0.3 | A |
| t2 | thesis | 8 (4) | 2 | | 8 (4) | 0.5 | 0.5 | 0.15 | B |
| t3 | thesis | 6 (4) | 3 (2) | | 16 (8) | 2 | 2 | 0.15 | B |
| t4 | thesis | 4 (4) | 3 (2) | | 8 (4) | 2 | 2 | 0.15 | B, PMOS tail 4 (2) |
| t5 | thesis | 4 (4) | 3 (2) | | 8 (4) | 2 | 2 | 0.15 | C |
| t6 | thesis | 6 (4) | 3 (2) | | 16 (8) | 2 | 2 | 0.15 | C, NMOS tail 2 |
| s1 | StrongARM | 2 (2) | 1 | 1 | 4 (2) | 0.5 | | 0.3 | A |
| s2 | StrongARM | 8 (4) | 2 | 0.5 | 8 (4) | 0.5 | | 0.3 | B |
| s3 | StrongARM | 8 (4) | 2 | 0.3 | 16 (8) | 2 | | 0.3 | B |
| s4 | StrongARM | 8 (4) | 2 | 0.5 | 8 (4) | 0.5 | | 0.3 | C |
| s5 | StrongARM | 4 (4) | 3 (2) | 0.3 | 14 (7) | 2 | | 0.3 | C |

| Buffer | NMOS pair | PMOS pair | NMOS tail | PMOS tail | Reset pair | First inverter N / P | Second inverter N / P |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A | 1 | 2 | 2 | 4 (2) | 0.5 | 0.5 / 1 | 1 / 2 |
| B | 0.5 | 2 | 2 | 8 (4) | 0.3 | 0.5 / 1 | 1 / 2 |
| C | 0.3 | 2 | 1 | 8 (4) | 0.3 | 1 / 0.3 | 0.3 / 2 |

The first sizing of each latch is a starting point. The others are the best of about 1200 scratch runs at both slow corners (sweeps that were not kept), over input pair, cross pairs, tail, reset, equaliser and buffer widths. Wider reset devices and a wider tail helped, a wider input pair helped up to 4 um to 8 um, and wider buffer PMOS pairs (4 um and more) slowed the latch more than they sped the buffer. Buffer C skews both inverters towards the decision's edge: the first pulls down hard and the second pulls up hard, while reset has a whole half period to undo them. That took 40 ps to 45 ps off every latch at ss.

## Results at 28 mV

Run 2026-12-25 14:52 UTC, `python3 scripts/latch_study.py corners --jobs 8`, on the decks of commit c01b35b. Times in ps, power in uW. The fast corner's power is the one that the bar judges.

| Sizing | Corner | Delay | Delay, decisions 2 to 20 | Latch | Buffer | Tau | Power |
| --- | --- | --- | --- | --- | --- | --- | --- |
| t1 | ss, 1.08 V, 80 C | 517 | 512 | 203 | 314 | 97.7 | 42.5 |
| t1 | ss, 1.08 V, -20 C | 538 | 532 | 211 | 326 | 70.9 | 40.0 |
| t1 | tt, 1.2 V, 27 C | 321 | 318 | 140 | 181 | 91.5 | 61.2 |
| t1 | ff, 1.32 V, -20 C | 215 | 213 | 105 | 111 | 79.8 | 95.6 |
| t2 | ss, 1.08 V, 80 C | 377 | 360 | 166 | 211 | 43.4 | 56.9 |
| t2 | ss, 1.08 V, -20 C | 408 | 388 | 190 | 218 | 35.5 | 53.3 |
| t2 | tt, 1.2 V, 27 C | 245 | 234 | 119 | 126 | 38.9 | 82.1 |
| t2 | ff, 1.32 V, -20 C | 171 | 162 | 91 | 80 | 34.8 | 116.3 |
| t3 | ss, 1.08 V, 80 C | 349 | 337 | 154 | 195 | 38.2 | 71.7 |
| t3 | ss, 1.08 V, -20 C | 371 | 356 | 174 | 196 | 34.7 | 68.4 |
| t3 | tt, 1.2 V, 27 C | 231 | 223 | 111 | 120 | 33.5 | 101.2 |
| t3 | ff, 1.32 V, -20 C | 162 | 156 | 84 | 78 | 32.9 | 141.0 |
| t4 | ss, 1.08 V, 80 C | 371 | 363 | 154 | 217 | 46.8 | 57.5 |
| t4 | ss, 1.08 V, -20 C | 392 | 381 | 171 | 221 | 40.5 | 54.3 |
| t4 | tt, 1.2 V, 27 C | 242 | 236 | 109 | 133 | 42.8 | 81.2 |
| t4 | ff, 1.32 V, -20 C | 168 | 164 | 81 | 87 | 38.3 | 109.2 |
| t5 | ss, 1.08 V, 80 C | 307 | 298 | 151 | 155 | 44.3 | 57.2 |
| t5 | ss, 1.08 V, -20 C | 329 | 318 | 168 | 160 | 38.6 | 53.8 |
| t5 | tt, 1.2 V, 27 C | 200 | 194 | 107 | 93 | 41.7 | 81.8 |
| t5 | ff, 1.32 V, -20 C | 139 | 134 | 80 | 59 | 38.4 | 108.9 |
| t6 | ss, 1.08 V, 80 C | 295 | 284 | 151 | 144 | 37.0 | 69.2 |
| t6 | ss, 1.08 V, -20 C | 318 | 303 | 172 | 146 | 33.0 | 65.9 |
| t6 | tt, 1.2 V, 27 C | 197 | 189 | 109 | 88 | 33.8 | 98.3 |
| t6 | ff, 1.32 V, -20 C | 138 | 133 | 82 | 56 | 32.1 | 132.5 |
| s1 | ss, 1.08 V, 80 C | 542 | 539 | 229 | 313 | 118.6 | 42.8 |
| s1 | ss, 1.08 V, -20 C | 594 | 589 | 242 | 352 | 108.9 | 41.0 |
| s1 | tt, 1.2 V, 27 C | 328 | 325 | 156 | 172 | 71.9 | 57.3 |
| s1 | ff, 1.32 V, -20 C | 219 | 216 | 118 | 102 | 46.6 | 75.6 |
| s2 | ss, 1.08 V, 80 C | 390 | 376 | 171 | 219 | 53.8 | 56.5 |
| s2 | ss, 1.08 V, -20 C | 428 | 411 | 196 | 232 | 44.2 | 54.6 |
| s2 | tt, 1.2 V, 27 C | 251 | 240 | 122 | 129 | 42.1 | 75.5 |
| s2 | ff, 1.32 V, -20 C | 174 | 166 | 93 | 81 | 32.5 | 98.9 |
| s3 | ss, 1.08 V, 80 C | 367 | 354 | 164 | 203 | 40.2 | 70.2 |
| s3 | ss, 1.08 V, -20 C | 395 | 377 | 189 | 207 | 35.2 | 68.3 |
| s3 | tt, 1.2 V, 27 C | 242 | 232 | 119 | 123 | 37.5 | 93.1 |
| s3 | ff, 1.32 V, -20 C | 169 | 163 | 90 | 79 | 31.9 | 121.6 |
| s4 | ss, 1.08 V, 80 C | 336 | 322 | 168 | 168 | 53.6 | 53.5 |
| s4 | ss, 1.08 V, -20 C | 376 | 360 | 193 | 183 | 43.9 | 51.8 |
| s4 | tt, 1.2 V, 27 C | 216 | 205 | 120 | 96 | 42.8 | 71.4 |
| s4 | ff, 1.32 V, -20 C | 150 | 142 | 91 | 59 | 32.9 | 93.5 |
| s5 | ss, 1.08 V, 80 C | 311 | 304 | 142 | 169 | 57.8 | 60.5 |
| s5 | ss, 1.08 V, -20 C | 346 | 336 | 162 | 184 | 44.4 | 58.7 |
| s5 | tt, 1.2 V, 27 C | 198 | 193 | 100 | 98 | 47.7 | 81.1 |
| s5 | ff, 1.32 V, -20 C | 135 | 131 | 75 | 60 | 37.5 | 107.6 |

No sizing reaches 280 ps at either slow corner with 28 mV at the latch input. Within the power bar the fastest are t5 (307 ps and 329 ps, 109 uW) and s5 (311 ps and 346 ps, 108 uW). At ss the buffer takes 144 ps to 221 ps, because its PMOS devices conduct only once the falling latch node is a PMOS threshold below VDD.

The worst decision of every run is the first, which starts from the DC operating point. Decisions 2 to 20 are 3 ps to 20 ps faster, and within them every decision of one sign takes the same time, to 2.5 ps, whether the sign repeats or changes, so the latch and buffers keep no memory of the last decision.

### Reset levels

Levels 20 ps before each CLK rise, over the 20 decisions of every sizing of the thesis latch and the StrongARM at every corner in the run above.

| Node | Farthest from its rail |
| --- | --- |
| SA, SB | 4.4 mV below VDD |
| PA, PB | 8.8 mV below VDD |
| buffer bias nodes | 70 mV above VSS |
| buffer amplifier outputs | 52 mV above VSS |
| first inverter outputs | 6.3 mV below VDD |
| OUTP, OUTN | 2.9 mV above VSS |

The largest offsets are those of s4 and t2 at ss and 80 C. Every node returns near its rail, so both outputs are low and every decision starts from the same state.

### Second readings

Each kind of figure was read a second time at one point, t3 at ss, 1.08 V, 80 C, in two ways. The deck measures its first decision and its power with ngspice's own `meas` statements (check_delay_ps, check_tau_ps and check_power_uw in each run's log), and the same deck was run again with a 1 ps maximum step (run 2026-12-25 14:52 UTC, `--max-step 1p`).

| Figure | gilvar.measure, 5 ps step | ngspice meas, same run | gilvar.measure, 1 ps step |
| --- | --- | --- | --- |
| first decision's delay | 348.6 ps | 348.6 ps | 348.9 ps |
| first decision's tau | 38.2 ps (fit) | 36.2 ps (2.5 % to 20 % of VDD in ln 8) | 37.6 ps (fit) |
| power | 71.7 uW | 71.6 uW | 70.9 uW |

The meas delay uses OUTP's rise alone, which is the last crossing of a + decision, and the two-point tau reads the same passage as the fit. The tests of gilvar.measure hold its power to a hand value (20 fF charged to 1.32 V at 500 MHz, 17.4 uW) and its tau to a known exponential (50 ps).

### Double-tail latch

Since neither candidate reached the bar, a third was tried: a double-tail latch (benches/studies/latch/doubletail.sp), whose input stage is clocked by CLK and whose latch stage's PMOS tail is clocked by CLKB from an inverter inside the block (1 um NMOS, 2 um PMOS, counted in the delay, the power and the CLK pin's load). Its outputs reset low, so its buffers (buffer_low.sp) hold the PMOS tail's drain high in reset with a series PMOS pair, and one inverter follows the amplifier.

| Sizing | Input pair | Tail | Reset | Latch tail | Cross pairs | Switches |
| --- | --- | --- | --- | --- | --- | --- |
| d1 | 4 (4) | 8 (4) | 1 | 4 (2) | 1 and 1 | 1 |
| d2 | 4 (4) | 16 (8) | 0.3 | 8 (4) | 1 and 1 | 0.6 |
| d3 | 8 (4) | 16 (8) | 1 | 8 (4) | 1 and 1 | 0.3 |

| Sizing | Corner | Delay | Delay, decisions 2 to 20 | Latch | Buffer | Tau | Power |
| --- | --- | --- | --- | --- | --- | --- | --- |
| d1 | ss, 1.08 V, 80 C | fails: cycle 1: neither v(outp) nor v(outn) crosses 0.54 V between the clock rise at 1.015e-09 s and its fall at 2.015e-09 s | | | | | |
| d1 | ss, 1.08 V, -20 C | fails: cycle 1: neither v(outp) nor v(outn) crosses 0.54 V between the clock rise at 1.015e-09 s and its fall at 2.015e-09 s | | | | | |
| d1 | tt, 1.2 V, 27 C | 478 | 478 | 471 | 8 | 107.4 | 99.7 |
| d1 | ff, 1.32 V, -20 C | 257 | 257 | 244 | 13 | 60.9 | 125.3 |
| d2 | ss, 1.08 V, 80 C | fails: cycle 1 sign +: v(outp) 0.005691 V and v(outn) 0.9578 V at the end of the window, v(outp) should be high | | | | | |
| d2 | ss, 1.08 V, -20 C | fails: cycle 1: neither v(outp) nor v(outn) crosses 0.54 V between the clock rise at 1.015e-09 s and its fall at 2.015e-09 s | | | | | |
| d2 | tt, 1.2 V, 27 C | fails: cycle 1 sign +: v(outp) -1.425e-05 V and v(outn) 1.2 V at the end of the window, v(outp) should be high | | | | | |
| d2 | ff, 1.32 V, -20 C | fails: cycle 1 sign +: v(outp) 5.58e-06 V and v(outn) 1.32 V at the end of the window, v(outp) should be high | | | | | |
| d3 | ss, 1.08 V, 80 C | fails: cycle 1 sign +: v(outp) 0.06777 V and v(outn) 0.5615 V at the end of the window, v(outp) should be high | | | | | |
| d3 | ss, 1.08 V, -20 C | fails: cycle 1: neither v(outp) nor v(outn) crosses 0.54 V between the clock rise at 1.015e-09 s and its fall at 2.015e-09 s | | | | | |
| d3 | tt, 1.2 V, 27 C | fails: cycle 2 sign +: v(outp) -3.243e-06 V and v(outn) 1.2 V at the end of the window, v(outp) should be high | | | | | |
| d3 | ff, 1.32 V, -20 C | 471 | 471 | 376 | 95 | 52.4 | 184.8 |

None of the three decides reliably. The input stage kicks the latch inputs down by about 0.4 V through the 8.5 kohm sources, its drains reach VSS before the latch stage has separated, and the latch stage then resolves on what is left, wrongly in d2 and d3. At typical, d1 takes 478 ps, twice the others. A fourth sweep of 64 sizings (smaller input stages, a stronger latch tail and CLKB inverter) gave no sizing that decided every cycle at both slow corners. The double-tail latch is not carried further.

## Signal and common mode

The lead sizings within the power bar, t5 and s5, against the difference at the latch input and its common mode, at both slow corners. Delay in ps, the worst of 20 decisions. Runs 2026-12-25 14:52 and 14:53 UTC, `python3 scripts/latch_study.py signal`.

| Sizing | Difference | Common mode | ss, 80 C | ss, -20 C |
| --- | --- | --- | --- | --- |
| t5 | 28 mV | VDD - 0.17 V | 307 | 329 |
| t5 | 42 mV | VDD - 0.17 V | 283 | 300 |
| t5 | 56 mV | VDD - 0.17 V | 268 | 283 |
| t5 | 62 mV | VDD - 0.17 V | 263 | 278 |
| t5 | 66 mV | VDD - 0.17 V | 260 | 275 |
| t5 | 70 mV | VDD - 0.17 V | 257 | 272 |
| t5 | 74 mV | VDD - 0.17 V | 255 | 269 |
| t5 | 84 mV | VDD - 0.17 V | 250 | 264 |
| s5 | 28 mV | VDD - 0.17 V | 311 | 346 |
| s5 | 42 mV | VDD - 0.17 V | 286 | 311 |
| s5 | 56 mV | VDD - 0.17 V | 270 | 291 |
| s5 | 62 mV | VDD - 0.17 V | 265 | 285 |
| s5 | 66 mV | VDD - 0.17 V | 261 | 281 |
| s5 | 70 mV | VDD - 0.17 V | 258 | 278 |
| s5 | 74 mV | VDD - 0.17 V | 256 | 275 |
| s5 | 84 mV | VDD - 0.17 V | 250 | 269 |
| t5 | 28 mV | VDD - 0.26 V | 334 | 367 |
| t5 | 42 mV | VDD - 0.26 V | 310 | 339 |
| t5 | 56 mV | VDD - 0.26 V | 295 | 322 |
| t5 | 84 mV | VDD - 0.26 V | 276 | 302 |
| t5 | 112 mV | VDD - 0.26 V | 265 | 290 |
| t5 | 140 mV | VDD - 0.26 V | 257 | 282 |
| t5 | 168 mV | VDD - 0.26 V | 251 | 275 |
| t5 | 196 mV | VDD - 0.26 V | 246 | 269 |
| t5 | 28 mV | VDD - 0.34 V | 380 | 441 |
| t5 | 42 mV | VDD - 0.34 V | 355 | 411 |
| t5 | 56 mV | VDD - 0.34 V | 339 | 392 |
| t5 | 84 mV | VDD - 0.34 V | 318 | 367 |
| t5 | 112 mV | VDD - 0.34 V | 304 | 351 |
| t5 | 140 mV | VDD - 0.34 V | 294 | 338 |
| t5 | 168 mV | VDD - 0.34 V | 286 | 326 |
| t5 | 196 mV | VDD - 0.34 V | 279 | 316 |
| s5 | 28 mV | VDD - 0.26 V | 334 | 375 |
| s5 | 42 mV | VDD - 0.26 V | 309 | 343 |
| s5 | 56 mV | VDD - 0.26 V | 293 | 324 |
| s5 | 84 mV | VDD - 0.26 V | 273 | 302 |
| s5 | 112 mV | VDD - 0.26 V | 261 | 291 |
| s5 | 140 mV | VDD - 0.26 V | 254 | 284 |
| s5 | 168 mV | VDD - 0.26 V | 249 | 277 |
| s5 | 196 mV | VDD - 0.26 V | 244 | 272 |
| s5 | 28 mV | VDD - 0.34 V | 373 | 436 |
| s5 | 42 mV | VDD - 0.34 V | 347 | 404 |
| s5 | 56 mV | VDD - 0.34 V | 331 | 384 |
| s5 | 84 mV | VDD - 0.34 V | 310 | 362 |
| s5 | 112 mV | VDD - 0.34 V | 298 | 347 |
| s5 | 140 mV | VDD - 0.34 V | 289 | 335 |
| s5 | 168 mV | VDD - 0.34 V | 282 | 325 |
| s5 | 196 mV | VDD - 0.34 V | 275 | 316 |

| Common mode | Smallest difference that meets 280 ps at both slow corners, t5 | s5 |
| --- | --- | --- |
| VDD - 0.17 V | 62 mV (263 ps, 278 ps) | 70 mV (258 ps, 278 ps) |
| VDD - 0.26 V | between 140 mV and 168 mV | between 140 mV and 168 mV |
| VDD - 0.34 V | over 196 mV (316 ps at -20 C) | over 196 mV (316 ps at -20 C) |

The common mode matters as much as the signal. A preamplifier whose loads carry all its current drops its output by Ic R while its gain is Ic R / VT, so a gain of 2 (56 mV) at VDD - 0.34 V gives 392 ps at ss and -20 C, far from the bar. Only a common mode held near VDD - 0.17 V, with part of the pair's current fed by current sources as in the thesis's improved preamplifier (section 3.3.1), reaches it.

## Robustness

At both slow corners, with the common mode at VDD - 0.17 V, run 2026-12-25 14:53 UTC (`python3 scripts/latch_study.py robust`), and for s5 also at tt and ff (14:54 UTC). A ramp steps the difference by 1 mV a cycle from -30 mV to +30 mV, or back, and its switching point lies midway between the last cycle that was not decided the ramp's way and the first of those that stay decided.

| Case | t5, ss 80 C | t5, ss -20 C | s5, ss 80 C | s5, ss -20 C | s5, tt | s5, ff |
| --- | --- | --- | --- | --- | --- | --- |
| 32 cycles alternating +11 mV and -11 mV | all right | all right | all right | all right | all right | all right |
| 8 cycles of +11 mV, then -11 mV | all right | all right | all right | all right | all right | all right |
| 8 cycles of -11 mV, then +11 mV | all right | all right | all right | all right | all right | all right |
| rising ramp switches at | +4.5 mV | +0.5 mV | +3.5 mV | +0.5 mV | +0.5 mV | +0.5 mV |
| falling ramp switches at | -4.5 mV | -0.5 mV | -3.5 mV | -0.5 mV | -0.5 mV | -0.5 mV |
| gap between the switching points (at most 1 mV) | 9 mV, miss | 1 mV | 7 mV, miss | 1 mV | 1 mV | 1 mV |

No decision was wrong. At ss and 80 C, within a few mV of zero, both outputs end the window on the same side of VDD/2, so those cycles are undecided rather than wrong. At 1.08 V and 80 C the sensing nodes sit near half the supply, where neither the NMOS nor the PMOS pair has much overdrive, and a difference of a few mV does not regenerate within the 1 ns window. A stronger PMOS pair narrows the band (s5 with 0.5 um, 0.8 um and 1 um PMOS: plus or minus 2.5 mV, 1.5 mV and 1.5 mV in scratch runs of 25 1 mV steps) and costs 3 ps to 9 ps of delay. Through the 23 dB that the preamplifier must give (section Choice), plus or minus 3.5 mV at the latch is plus or minus 0.25 mV at the comparator's input. The 1 mV gap is missed at ss and 80 C by both candidates, and the case is listed.

## The latch's own offset

40 seeds at tt, 1.2 V, 27 C with the kit's mismatch models, each run with a rising and a falling ramp as above, the offset being the midpoint of the two switching points. Run 2026-12-25 14:54 UTC, `python3 scripts/latch_study.py offset`.

| Sizing | Mean | Sigma | Range | Widest gap between the ramps |
| --- | --- | --- | --- | --- |
| t5 | -2.7 mV | 8.0 mV | -19.5 mV to +20.5 mV | 20 mV |
| s5 | -3.3 mV | 9.3 mV | -23.5 mV to +21.5 mV | 1 mV |

The thesis latch fails here. In some samples its high sensing node, which has no PMOS pair to restore it, droops to about 0.5 V (seed 34), where both of the losing buffer's input devices conduct, and both outputs end high, so its ramps leave gaps of up to 20 mV. The StrongARM keeps its high node at VDD, and no sample leaves a gap over the 1 mV step. Referred to the comparator's input through a gain of 14, s5's 9.3 mV is 0.66 mV. The mean of -3.3 mV is 2.2 standard errors from zero over 40 samples, so it may be a bias of the kit's mismatch draws rather than of the circuit, whose nominal switching points are at +-0.5 mV.

ngspice's `set rndseed` in .spiceinit did not fix the kit's agauss draws (one seed gave two different ramps), so the decks set `.option seed`, which does.

## Choice

The StrongARM, sizing s5, with buffer C. The thesis latch is faster by 1 ps to 17 ps at the same signal, but its undriven high node leaves it undecided over bands of up to 20 mV once mismatch is drawn, which no preamplifier gain makes safe. The StrongARM decides every case of the robustness runs except the metastable band of plus or minus 3.5 mV at ss and 80 C.

| Figure | s5 | Bar |
| --- | --- | --- |
| delay at ss, 80 C and -20 C, 70 mV at VDD - 0.17 V | 258 ps and 278 ps | 280 ps |
| delay at ss, 80 C and -20 C, 28 mV at VDD - 0.17 V | 311 ps and 346 ps | |
| power at ff, latch, buffers and CLK, 28 mV | 107.6 uW | 111 uW |
| tau at ss, 80 C | 57.8 ps | |
| offset sigma at the latch input, tt | 9.3 mV | |

The preamplifier must give at least 70 mV at the latch input for 5 mV at its own input at both slow corners, a gain of 14 (22.9 dB), with its output common mode no lower than VDD - 0.17 V. At 80 C VT is 30.4 mV, so the pair needs Ic R = 0.43 V while the loads may drop only 0.17 V: the loads carry 40 % of the pair's current and current sources feed the rest, with 0.17 V across them at the slow supply. Whether PMOS sources keep their current with that little headroom at ss and -20 C is the preamplifier issue's first question (design review C3-4).

Sizes for the primitives, all 0.13 um long:

| Primitive | Devices | Per side or device |
| --- | --- | --- |
| MosPair, sg13_lv_nmos | input pair, drains PA and PB, common source on the tail | 4 um, as 2 units of 2 um (2 fingers) a side in ABBA, dummies at the ends |
| LatchPair, sg13_lv_nmos | cross-coupled NMOS, drains SA and SB, sources PA and PB (SA and SB ports of the primitive) | 3 um, as 2 units of 1.5 um a side |
| LatchPair, sg13_lv_pmos | cross-coupled PMOS, sources on VDD | 0.3 um, as 2 units of 0.15 um a side |
| MosRow, sg13_lv_nmos | tail 14 um (7 fingers of 2 um) | |
| MosRow, sg13_lv_pmos | reset of SA and SB 2 um each, reset of PA and PB 0.3 um each | |
| MosRow, both, per buffer | NMOS pair 0.3 um a side, PMOS pair 2 um a side, NMOS tail 1 um, PMOS tail 8 um (4 fingers), reset pair 0.3 um each, first inverter 1 um N and 0.3 um P, second inverter 0.3 um N and 2 um P | |

The buffer's pairs are matched in name only, since their offset is divided by the latch's gain, and MosRow carries them.

### Misses

| Case | Figure | Reason |
| --- | --- | --- |
| 280 ps with 28 mV at the latch input | 311 ps and 346 ps (s5) | the bar needs 70 mV; the preamplifier's gain is raised instead (Choice) |
| ramp switching points within 1 mV at ss, 80 C | 7 mV (s5) | metastable band of plus or minus 3.5 mV at the latch input, no wrong decision |
| the double-tail latch as a third candidate | no sizing decides every cycle | kickback and an input stage that discharges before the latch stage resolves |

## Candidate 5e

Extraction put about four times the wiring on SA and SB that the study's decks assumed (Latch and buffer note, section Attempts), so the study was run again on a wiring model of a compact layout: 4 fF on SA and SB and 2 fF on every other node of the latch and the buffers, with the outputs' 5 fF loads as before. Candidate 5e keeps s5's latch without the reset of PA and PB, and each self-biased amplifier drives its output itself: an NMOS pair of 0.3 um, a PMOS pair of 2 um, an NMOS tail of 0.6 um and a PMOS tail of 12 um in 6 fingers, with one series NMOS pair of 0.3 um gated by SA and SB that holds the tail's drain low in reset and another that holds the output low (benches/studies/latch/strongarm5e.sp and buffer_5e.sp). s5 with buffer C ran on the same model for comparison (strongarm5w.sp, buffer_w.sp). The input pair is s5's, 4 um a side in 4 fingers; the plan's table of the change gives 6 um, which no deck of the study used.

Delay in ps, the worst of 20 decisions, `python3 scripts/latch_study.py signal --sizings s5e s5w --signals 31 30 25 --drops 0.17 0.20`, 2026-12-25 20:02 UTC:

| Sizing | Difference | Common mode | ss, 80 C | ss, -20 C | tt | ff, -20 C |
| --- | --- | --- | --- | --- | --- | --- |
| 5e | 31 mV | VDD - 0.17 V | 255 | 276 | 166 | 116 |
| 5e | 30 mV | VDD - 0.20 V | 264 | 289 | 172 | 120 |
| 5e | 25 mV | VDD - 0.20 V | 276 | 303 | 177 | 123 |
| s5, buffer C | 31 mV | VDD - 0.17 V | 351 | 375 | 228 | 157 |
| s5, buffer C | 30 mV | VDD - 0.20 V | 361 | 387 | 233 | 161 |
| s5, buffer C | 25 mV | VDD - 0.20 V | 375 | 405 | 240 | 164 |

At 31 mV and VDD - 0.17 V the figures are within 6 ps of the plan's (275 ps and 251 ps for 5e, 381 ps and 356 ps for s5 with buffer C). The lower common mode of VDD - 0.20 V costs 9 ps to 10 ps at the slow corners.

With 30 mV at VDD - 0.20 V (`python3 scripts/latch_study.py corners --sizings s5e s5w --difference 30 --drops 0.20`, 20:03 UTC):

| Sizing | Corner | Delay | Decisions 2 to 20 | Latch | Buffer | Tau | Power |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 5e | ss, 80 C | 264 ps | 254 ps | 160 ps | 104 ps | 56.3 ps | 59.0 uW |
| 5e | ss, -20 C | 289 ps | 275 ps | 180 ps | 108 ps | 48.3 ps | 56.8 uW |
| 5e | tt | 172 ps | 161 ps | 111 ps | 60 ps | 43.7 ps | 80.0 uW |
| 5e | ff, -20 C | 120 ps | 110 ps | 83 ps | 37 ps | 35.2 ps | 106.6 uW |
| s5, buffer C | ss, -20 C | 387 ps | 376 ps | 193 ps | 194 ps | 41.4 ps | 66.8 uW |
| s5, buffer C | ff, -20 C | 161 ps | 157 ps | 89 ps | 72 ps | 35.2 ps | 119.5 uW |

5e meets 320 ps at every corner on the model, with 31 ps to spare at ss and -20 C, and 111 uW at ff. Its first decision, from the operating point, is 10 ps to 14 ps slower than the rest, because PA and PB float in reset.

The robustness runs on the model (`python3 scripts/latch_study.py robust --sizings s5e --corners ss_hot ss_cold --drops 0.20`, 20:27 UTC) decide alternating +-11 mV and eight of one sign then the other right at both slow corners. The ramps in 1 mV steps switch at +2.5 mV rising and -2.5 mV falling at ss and 80 C, and at +0.5 mV and -0.5 mV at -20 C: a band of 5 mV and 1 mV around zero with no offset, the same metastable band as s5's at 80 C.
