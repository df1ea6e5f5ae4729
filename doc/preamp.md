# Preamplifier

preamp is the comparator's first stage: an npn13G2 pair with rppd loads and a diode-connected NMOS tail, the bipolar port of the thesis's preamplifier (Study and Design of Comparators for High-Speed ADCs, section 3.3.1). It is built only from primitives, each drawn as a cell of its own and centred on one vertical axis, inside a tie ring on VSS inside an isolation ring on VDD (gilvar/blocks/preamp.py, cells/preamp.spice).

| Port | Direction | Level | Net |
| --- | --- | --- | --- |
| INP, INN | input | common mode 0.95 V to 1.10 V | bases of the pair; INP's collector is OUTN |
| OUTP, OUTN | output | about VDD - 0.17 V | collectors and loads, into the latch's input pair; OUTP rises with INP |
| IBIAS | input | 10 uA into the pin | drain and gate of the tail mirror's reference units |
| VDD, VSS | supply | 1.08 V to 1.32 V | VDD on the loads' far ends, the load dummies and the isolation ring; VSS on the ties and the tie ring |

| Instance | Cell | Devices |
| --- | --- | --- |
| pair | hbt_pair_n4 | npn13G2, 4 units a side (ABBA over BAAB), le = 0.9 um |
| load | resistor_pair_load | rppd, two segments of 0.5 x 8.1 um a side in series (8.5 kohm at typical), ABBA with a VDD dummy at each end |
| tail | mos_mirror_tail | sg13_lv_nmos 10 / 2 um, 2 fingers, 2 reference and 8 output units (DOOROOOOROOD), GATE tied to IREF |

## Sizes

gilvar/sizing.py holds the thesis's relations (resolution, regeneration time and Av = gm R with gm = Ic / VT) and sizes the stage. The latch study asks for a gain of 14 (22.9 dB) with the outputs no lower than VDD - 0.17 V. Gain is Ic R / VT while the outputs fall by the loads' share of Ic R, so the target needs 42.6 uA a side at 8.5 kohm, of which current sources would have to feed 22.6 uA. The loads can't be raised instead, because the settling row caps the output time constant near 210 ps. That sizing draws 95 uA against the 50 uA (66 uW) that the power budget gives the preamplifier and its bias, and the latch and buffer alone already take 151.7 uW of the comparator's 250 uW after extraction (Latch and buffer note). So the stage is built at the plan's sizes, 4 units and 2 segments a side with a 1:4 tail from IBIAS, and no feed sources. The target stands as a project row that is missed (section Gain target).

`python -m gilvar.sizing` predicts the gain at each corner from one operating point of cells/preamp.spice: the tail current that the diode-connected mirror delivers at the tail's real Vds, and the loads' resistance at that corner (run 2026-12-25 16:09 UTC):

| Corner | VCM | Tail | Load | Outputs | Predicted gain |
| --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | 39.3 uA | 8.51 kohm | 1.033 V | 16.20 dB |
| ss, 1.08 V, 80 C | 0.95 V | 40.5 uA | 9.41 kohm | 0.890 V | 15.90 dB |
| ff, 1.32 V, -20 C | 0.95 V | 38.2 uA | 7.64 kohm | 1.174 V | 16.50 dB |
| res_low_hot | 0.95 V | 40.5 uA | 7.75 kohm | 0.924 V | 14.21 dB |
| tt, 1.2 V, 27 C | 1.10 V | 42.9 uA | 8.51 kohm | 1.018 V | 16.96 dB |
| ss, 1.08 V, 80 C | 1.10 V | 43.7 uA | 9.41 kohm | 0.875 V | 16.57 dB |
| ff, 1.32 V, -20 C | 1.10 V | 42.2 uA | 7.64 kohm | 1.159 V | 17.37 dB |
| res_low_hot | 1.10 V | 43.7 uA | 7.75 kohm | 0.911 V | 14.88 dB |

The outputs sit 0.19 V to 0.21 V below VDD at ss and 80 C, lower than the 0.17 V that the latch study assumed, because the loads are high there.

## Layout

From the bottom: the tail, the pair and the load, 1.5 um apart, each centred on the axis. The load's terminals all run on its top tracks, so it is mirrored to face the pair, and the outputs' Metal5 wires from the pair's collector tracks to the load are short. They are not mirror images: the load's terminal tracks reach the axis unevenly, so OUTN rises 1.11 um left of it and OUTP 0.39 um right of it, and the extraction gives OUTP 1.6 fF more than OUTN. Every connection between primitives is a Metal5 wire on a via stack, landed on the port's net where nothing of another net lies above it: OUTN and OUTP between pair and load, E from the pair's emitters down to the tail's output track, IBIAS from the mirror's reference track to its gate track, VDD from the loads' far ends and dummies over the load to the isolation ring, and VSS from the load and the tail to the tie ring. The pair's own tie reaches the tie ring on Metal1.

| Check | Result |
| --- | --- |
| DRC, LVS, PEX | pass (`signoff run signoff/preamp.toml`, 2026-12-25 16:15 UTC) |
| centroid | pair, tail and load, each in a box around its cell, E and the load's inner nets found by points on them: offset 0.0 nm |
| rings | tie ring (484 contacts) and isolation ring (522 contacts), worst contact gap 500 nm |
| latchup, wide metal | pass, worst N+ to tie 5.96 um |
| size | 81.07 x 53.0 um with the rings, 4297 um2; the tail mirror is 71.7 um wide |

The centroid check normally lets an rppd body conduct, so that a series chain carries its terminal's net. Here both chains end on VDD, so OUTN, VDD and OUTP would be one net to it. The load's statement therefore holds the bodies open and finds each side by its inner net, the one between its two segments, through a point on that net's contact (tests/test_preamp.py moves one load segment by 10 nm in the block and the check reports it).

On the compact MOS rows (MosPair note, section Drawing) the tail mirror is 58.6 um wide and the preamplifier 67.98 x 49.015 um, 3332.0 um2, with 110.7 fF of wiring against 138.4 fF (`signoff run signoff/preamp.toml`, 2026-12-25 19:58 UTC). The stage itself is unchanged: the gain figures below move by under 0.01 dB, settling at ss and 80 C improves only to 1.811 mV and 1.863 mV, and to 1.738 mV and 1.791 mV with the latch and buffer of candidate 5e as the load (`make test`, 20:26 UTC), because the outputs' wiring is the pair's and the load's (OUTP 12.8 fF, OUTN 11.2 fF), and the tail's reference and gate tracks lie 0.42 um apart, so each via stack to Metal5 keeps clear of those already placed.

## Measured

The benches load the outputs with the latch and buffer block itself, extracted, with CLK low, so the input pair's gates and their wiring are the load (signoff/preamp.toml runs both cells). IBIAS is 10 uA from its own source at VDD.

`signoff run signoff/preamp.toml`, 2026-12-25 16:15 UTC, extracted; `signoff sim ... --schematic`, 16:12 UTC:

| Corner | VCM | Gain, schematic | Gain, extracted | Predicted | f3db, schematic | f3db, extracted | Tail |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | 15.91 dB | 16.00 dB | 16.20 dB | 1101 MHz | 505 MHz | 39.2 uA |
| ss, 1.08 V, 80 C | 0.95 V | 15.54 dB | 15.62 dB | 15.90 dB | 908 MHz | 437 MHz | 40.4 uA |
| ff, 1.32 V, -20 C | 0.95 V | 16.28 dB | 16.37 dB | 16.50 dB | 1330 MHz | 584 MHz | 38.1 uA |
| res_low_hot | 0.95 V | 13.86 dB | 13.96 dB | 14.21 dB | 1111 MHz | 531 MHz | 40.4 uA |
| tt, 1.2 V, 27 C | 1.10 V | 16.68 dB | 16.76 dB | 16.96 dB | 1087 MHz | 502 MHz | 42.8 uA |
| ss, 1.08 V, 80 C | 1.10 V | 16.21 dB | 16.29 dB | 16.57 dB | 886 MHz | 431 MHz | 43.6 uA |
| ff, 1.32 V, -20 C | 1.10 V | 17.14 dB | 17.24 dB | 17.37 dB | 1319 MHz | 582 MHz | 42.1 uA |
| res_low_hot | 1.10 V | 14.52 dB | 14.62 dB | 14.88 dB | 1087 MHz | 525 MHz | 43.6 uA |

The gain row (at least 12 dB at the four corners and both ends) holds with 1.96 dB to spare at res_low_hot and 0.95 V. The typical gain is 0.2 dB under the sizing module's prediction at both ends, within the 1 dB that `make prediction` allows. That target runs after the sign-off run in `make test` and reads the typical figures from its report (gilvar/prediction.py). The prediction leaves out the pair's finite output resistance and the base current, which is why it reads a little high everywhere.

| Figure | VCM 0.95 V | VCM 1.10 V | Bar |
| --- | --- | --- | --- |
| settle at ss, 80 C, schematic | 0.121 mV | 0.131 mV | at most 0.25 mV |
| settle at ss, 80 C, extracted | 1.947 mV | 2.001 mV | at most 0.25 mV |
| power at ff, -20 C, extracted | 63.4 uW | 68.7 uW | 66 uW share (printed, stretch row) |

The power at 1.10 V is 8 % over the preamplifier's share, because the tail draws 42.1 uA there, as change C2 expected.

## Gain target

The project row preamp_gain_target (at least 22.9 dB) is missed by 5.7 dB to 8.9 dB. It stands as the pending row preamp:spec:preamp_gain_target. Feed sources were tried in schematic with ideal tail and the extracted latch as the load (scratch runs 2026-12-25 16:04 and 16:05 UTC, not kept): 43 uA a side with ideal feed sources gave 22.0 dB and settled to 0.19 mV at ss and 80 C, and PMOS feed sources of 4 / 0.5 um to 16 / 2 um gave 20.1 dB to 21.3 dB and settled to 0.14 mV to 4.2 mV, larger ones worse. Those draw 86 uA and 96 uA of tail, which the power row can't carry.

## Feed sources in schematic

benches/studies/preamp/feed.sp adds PMOS feed sources from VDD to both collectors. A replica unit of the tail mirror, on the tail's gate, draws the reference of a PMOS mirror, so the feeds carry a fixed share of the tail's current and follow its swing over the input range (design review C4-2). The tail is the same 10 / 2 um unit, 12 or 16 of them against the 2 of the reference, and the outputs carry the latch and buffer of candidate 5e (schematic) and cw of wiring each. `build/venv/bin/python scripts/preamp_feed_study.py --sizings f1 f2 f4 f5`, 2026-12-25 20:41 UTC:

| Sizing | Tail units | Load segment | Feed, its reference (L) | cw | Gain, res_low_hot at 0.95 V | Settle, slow_hot at 1.10 V | Output level, lowest | Power, fast_cold at 1.10 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 12 | 8.6 um | 8 um, 4 um (1 um) | 8 fF | 16.75 dB | 1.617 mV | VDD - 0.220 V | 104.9 uW |
| f2 | 12 | 8.6 um | 16 um, 8 um (1 um) | 8 fF | 17.15 dB | 2.540 mV | VDD - 0.218 V | 105.1 uW |
| f4 | 16 | 6.6 um | 6 um, 2 um (0.5 um) | 8 fF | 16.80 dB | 0.428 mV | VDD - 0.218 V | 132.1 uW |
| f5 | 12 | 8.6 um | 4 um, 2 um (0.5 um) | 4 fF | 16.80 dB | 0.554 mV | VDD - 0.224 V | 104.9 uW |

Every sizing gives 18.8 dB to 19.3 dB at typical and slow_hot at 0.95 V and more at 1.10 V, but none reaches 18 dB at res_low_hot, none settles to 0.25 mV at slow_hot, and every one sits 0.02 V below VDD - 0.20 V at slow_hot and 1.10 V. The feed devices' own capacitance is the first lever: f1 and f2 differ only in the feeds' width and settle to 1.6 mV and 2.5 mV, and f5's small feeds with 4 fF of wiring to 0.55 mV. The resistors are the second. slow_hot pairs high resistors with the hot die and res_low_hot low ones, about 1.26 times apart in gain, so the load that gives 18 dB at res_low_hot is 1.26 times slower at slow_hot. With both rows held the collector current must rise to about 1.26 times the bound of gilvar.sizing.least_collector_current, and the power row then binds (f4 draws 132 uW at fast_cold and 1.10 V). These are schematic runs with a wiring guess on the outputs; the layout and its extraction are not drawn yet.

## Settling

The settling row (C2-1) holds in schematic with half its margin left and is missed after extraction by a factor of 8. Extraction halves the bandwidth at every corner: the preamplifier's extracted wiring puts 12.8 fF on OUTP and 11.2 fF on OUTN, to ground and to other nets, 4.9 fF of it between the two outputs. Most of it lies in the pair's own collector tracks, which carry 11.3 fF (CB) and 9.6 fF (CA) when the pair is extracted alone in signoff/primitives.toml, against about 1 fF on each load terminal. The first floorplan, with the load facing up and 3 um between the cells, settled to 2.19 mV and 2.24 mV (16:10 UTC), and mirroring the load, halving the gaps and bringing the output wires to the axis took only 0.24 mV off.

No choice of load meets both rows at this current. Scaling the loads by s scales the gain by s and the bandwidth by 1/s. The gain row needs s of at least 0.8 at res_low_hot, while settling needs the bandwidth at ss and 80 C to rise from 437 MHz to about 760 MHz, which is s of at most 0.57. More tail current raises both, but at the cost of the power that the latch and buffer have already spent. This is the same finding as the latch and buffer's: the stages were sized in schematic, and their wiring after extraction costs about a factor of two in speed.

## Offset staircase

`build/venv/bin/python scripts/preamp_study.py offset` runs the offset bench's staircase once on the extracted preamp followed by the extracted latch_buffer (the netlists of the last `signoff run signoff/preamp.toml`), at 0.95 V, with CLK at 500 MHz and a 5 ps maximum step, no mismatch drawn. The coarse pass steps from -24 mV to +24 mV in 4 mV steps, one a cycle, and the fine pass runs across the bracket it found in the same ngspice run (alterparam and reset), either as a ramp of 0.5 mV steps or as three halvings of the bracket, one cycle each from the operating point. Each run's core-seconds are its own user and system time from wait4. Run 2026-12-25 16:30 UTC, four runs side by side:

| Corner | Coarse decisions | Bracket | Offset, ramp | Offset, bisection | Core-s, ramp | Core-s, bisection |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | - - - - - - + + + + + + + | -4 mV to 0 mV | -1.75 mV | -1.75 mV | 29.5 | 21.7 |
| ss, 1.08 V, 80 C | - - - - - - + + + + + + + | -4 mV to 0 mV | -0.75 mV | -0.75 mV | 31.9 | 24.3 |

Both forms of the fine pass are over the 12 core-s that design review DR5 allows a run, the bisection by 10 to 12 core-s. The coarse pass alone takes 27 ns of the ramp's 46 ns. At 24 core-s a run, the block's offset rows (40 samples at three corners at 0.95 V, three runs at 1.10 V and 40 samples at typical there, 163 runs) would take about 65 core-minutes, about 33 minutes on two cores, against the 10 minutes that DR5 budgeted. The span, the samples and the corners are not cut here, so the comparator's offset bench has to find the time elsewhere, in a shorter reset phase of the staircase or a cheaper extraction.

The two forms agree at both corners, which checks the bisection against the ramp. The same staircase on the committed netlists settles on 0 mV to +0.5 mV (scratch run 16:20 UTC), so the offset is systematic and comes from the layouts. Before the latch's pairs were drawn alike (Latch and buffer note, section Systematic offset) the runs gave -4.25 mV and -2.75 mV (16:21 UTC), and swapping one extracted netlist at a time for its schematic at typical (scratch runs 16:22 UTC) put -2.75 mV of it on the latch and buffer and -0.75 mV on the preamplifier, whose OUTP carries 1.6 fF more than OUTN. A systematic offset leaves the locked sigma row alone but moves every decision threshold of a flash by as much.

## Corner crossings

`build/venv/bin/python scripts/preamp_study.py crossings` runs the preamp_ac bench on the extracted preamp and latch_buffer at the crossings that the specification's ranges allow and the locked corners do not run (run 2026-12-25 16:18 UTC):

| Crossing | MOS | Resistors | npn | VDD | Temp | Gain at 0.95 V | Gain at 1.10 V | f3db at 0.95 V | Tail at 0.95 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | ss | wcs | wcs | 1.08 V | -20 C | 17.47 dB | 18.38 dB | 449 MHz | 35.8 uA |
| ff_hot | ff | bcs | bcs | 1.08 V | 80 C | 14.46 dB | 15.08 dB | 564 MHz | 42.6 uA |
| sf_hot | sf | typ | typ | 1.08 V | 80 C | 15.00 dB | 15.65 dB | 494 MHz | 41.1 uA |
| fs_hot | fs | typ | typ | 1.08 V | 80 C | 15.19 dB | 15.82 dB | 493 MHz | 42.0 uA |
| ff_res_high | ff | wcs | bcs | 1.32 V | -20 C | 18.04 dB | 18.90 dB | 482 MHz | 38.1 uA |
| ss_res_low_cold | ss | bcs | wcs | 1.08 V | -20 C | 15.80 dB | 16.71 dB | 546 MHz | 35.8 uA |

Every crossing holds 12 dB at both ends, the lowest being ff with low resistors on a hot die (14.46 dB), so no crossing becomes a row. On the compact MOS rows with the latch and buffer of candidate 5e as the load (run 2026-12-25 20:40 UTC, on the netlists of `make test` at 20:26 UTC) the gains are the same to 0.02 dB and f3db rises by 16 MHz to 26 MHz at every crossing (469 MHz at ss_cold and 0.95 V, 590 MHz at ff_hot). The diode mirror's lowest current, 35.8 uA (-10.4 %), comes at ss and -20 C as change C2 expected, and costs no gain there because the loads are high.

## Base-collector forward bias

At 1.10 V the bases sit above the collectors wherever the loads drop more than VDD - 1.10 V. `build/venv/bin/python scripts/preamp_study.py forward` takes the output level and the tail current at each corner from the operating point of cells/preamp.spice and compares one npn13G2 unit's collector current there with the same unit's at zero base-collector bias, at the same emitter current (run 2026-12-25 20:40 UTC):

| Corner | Vbc at 1.10 V | Emitter current | Collector current | At Vbc = 0 | Change |
| --- | --- | --- | --- | --- | --- |
| ss, 1.08 V, 80 C | 0.225 V | 5.47 uA | 5.4484 uA | 5.4484 uA | -0.0004 % |
| tt, 1.2 V, 27 C | 0.082 V | 5.37 uA | 5.3589 uA | 5.3589 uA | 0.0000 % |
| ff, 1.32 V, -20 C | -0.059 V | 5.27 uA | 5.2682 uA | 5.2682 uA | 0.0000 % |
| res_low_hot | 0.189 V | 5.47 uA | 5.4484 uA | 5.4484 uA | -0.0004 % |

The forward bias costs under 0.001 % of collector current against the 1 % allowed, because 0.225 V across the base-collector junction of npn13G2 conducts nothing to speak of at 80 C.

## Extraction of the npn13G2 nets

`build/venv/bin/python scripts/preamp_study.py resistors` counts the wiring resistors that the extraction wrote on the nets of the pair's terminals (netlist of 2026-12-25 16:15 UTC):

| Net | Wiring resistors | Where |
| --- | --- | --- |
| E | 15 | all between the tail mirror's drains and the one node on which all eight emitters sit |
| OUTP | 1 | 47.8 ohm in the Metal5 wire to the load; all four collectors on one node |
| OUTN | 1 | 48.1 ohm in the Metal5 wire to the load; all four collectors on one node |

So, as on the bare pairs, the extraction writes no resistance in the wiring of the npn13G2 terminals themselves, and an asymmetry there can't show as an offset in any bench. The 'tool:' note stands beside the parasitics setting in signoff/preamp.toml. By hand, one square of Metal1 (110 mohm a square in the kit's Magic extraction rules) more in one side's common emitter path, at the built tail (20.2 uA a side at ss and 80 C), gives 20.2 uA x 0.110 ohm = 2.2 uV of offset, and one square in a single unit's lead a quarter of that. Both are three orders below the 4 mV limit.

## Open items

- preamp_gain_target and preamp_settle stand as pending rows. `make test` runs signoff/preamp.toml whole, so it ends in SIGNOFF OPEN while they stand, and in FAIL on any other miss.
- preamp_power is a stretch row and prints its miss at 1.10 V.
- The outputs' uneven wiring, which the offset bench of the comparator will weigh.
- Not tried: a shorter or narrower tail unit to cut the 404.5 um2 of the tail mirror.
