# Latch and buffer study

The delay row (350 ps after extraction at every corner, from the CLK pin, 5 mV overdrive, 5 fF) binds at the slow corner, and the latch and its output buffers take most of it. This note compares two single-clock latches, the latch of the single-clock comparator of Study and Design of Comparators for High-Speed ADCs (section 3.3) and the StrongARM, each with that thesis's self-biased output buffers (section 2.4.3). They run in schematic with the kit's models against a bar of 280 ps at both slow temperatures and 111 uW at the fast corner for latch, buffers and CLK. Part one measures the candidates with 28 mV at the latch input. Part two adds robustness, the signal that the latch needs and the choice.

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
- Each latch input behind 8.5 kohm from a source at VDD - 0.17 V, +14 mV or -14 mV by the decision's sign (28 mV differential), switched at each CLK fall.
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
| s1 | StrongARM | 2 (2) | 1 | 1 | 4 (2) | 0.5 | | 0.3 | A |
| s2 | StrongARM | 8 (4) | 2 | 0.5 | 8 (4) | 0.5 | | 0.3 | B |
| s3 | StrongARM | 8 (4) | 2 | 0.3 | 16 (8) | 2 | | 0.3 | B |

| Buffer | NMOS pair | PMOS pair | NMOS tail | PMOS tail | Reset pair | First inverter N / P | Second inverter N / P |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A | 1 | 2 | 2 | 4 (2) | 0.5 | 0.5 / 1 | 1 / 2 |
| B | 0.5 | 2 | 2 | 8 (4) | 0.3 | 0.5 / 1 | 1 / 2 |

The first sizing of each latch is a starting point. The others are the best of about 450 scratch runs at both slow corners (sweeps that were not kept), over input pair, cross pairs, tail, reset, equaliser and buffer widths. Wider reset and equalising devices and a wider tail helped, a wider input pair helped up to 6 to 8 um, and wider buffer PMOS pairs (4 um and more) slowed the latch more than they sped the buffer.

## Results

Run 2026-12-25 14:21 UTC, `python3 scripts/latch_study.py --jobs 8`, on the decks of commit 0d2f931. Times in ps, power in uW. The fast corner's power is the one that the bar judges.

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

No sizing reaches 280 ps at either slow corner with 28 mV at the latch input. The fastest, t3, takes 349 ps and 371 ps and 141 uW at the fast corner, over the power bar. Within the power bar the fastest is t4, with 371 ps and 392 ps at 109 uW. At ss the buffer takes 195 ps to 220 ps of every tuned sizing, more than the latch, because its PMOS devices conduct only once the falling latch node is a PMOS threshold below VDD.

The worst decision of every run is the first, which starts from the DC operating point. Decisions 2 to 20 are 3 ps to 20 ps faster, and within them every decision of one sign takes the same time, to 1.5 ps, whether the sign repeats or changes, so the latch and buffers keep no memory of the last decision. In decisions 2 to 20 the worst delays of the two signs agree to 0.1 ps at both slow corners.

## Reset levels

Levels 20 ps before each CLK rise, over the 20 decisions of every sizing and corner in the run above.

| Node | Level |
| --- | --- |
| SA, SB | VDD to VDD - 4 mV |
| PA, PB | VDD to VDD - 9 mV |
| buffer bias nodes | 0 to 49 mV |
| buffer amplifier outputs | 0 to 42 mV |
| first inverter outputs | VDD to VDD - 1 mV |
| OUTP, OUTN | under 1 uV |

The largest offsets from the rails are those of s2 at ss. Every node returns to within 50 mV of its rail, so both outputs are low and every decision starts from the same state.

## Second readings

Each kind of figure was read a second time at one point, t3 at ss, 1.08 V, 80 C, in two ways. The deck measures its first decision and its power with ngspice's own `meas` statements (check_delay_ps, check_tau_ps and check_power_uw in each run's log), and the same deck was run again with a 1 ps maximum step (run 2026-12-25 14:21 UTC, `--max-step 1p`).

| Figure | gilvar.measure, 5 ps step | ngspice meas, same run | gilvar.measure, 1 ps step |
| --- | --- | --- | --- |
| first decision's delay | 348.6 ps | 348.6 ps | 348.9 ps |
| first decision's tau | 38.2 ps (fit) | 36.2 ps (2.5 % to 20 % of VDD in ln 8) | 37.6 ps (fit) |
| power | 71.7 uW | 71.6 uW | 70.9 uW |

The meas delay uses OUTP's rise alone, which is the last crossing of a + decision, and the two-point tau reads the same passage as the fit. The tests of gilvar.measure hold its power to a hand value (20 fF charged to 1.32 V at 500 MHz, 17.4 uW) and its tau to a known exponential (50 ps).

## Going into part two

The thesis latch leads. t4 is 19 ps and 36 ps faster at the two slow corners than s2 at similar power (109 uW against 99 uW), t3 is 18 ps and 24 ps faster than s3 for 19 uW more, and the thesis latch has no PMOS pair to match. t3 is the lead sizing for speed and t4 the lead within the power bar. Part two measures what signal they need to reach 280 ps, and whether a buffer that starts conducting before the falling node has moved a PMOS threshold can take the buffer's 200 ps down.
