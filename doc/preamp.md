# Preamplifier

preamp is the comparator's first stage: an npn13G2 pair with rppd loads, PMOS feed sources on both collectors and a diode-connected NMOS tail, the bipolar port of the thesis's improved preamplifier (Study and Design of Comparators for High-Speed ADCs, section 3.3.1). The feeds carry part of each collector's current from VDD, so the loads drop less for the same gain. Their reference is a replica unit of the tail on the tail's gate, so they carry a fixed share of the tail's current and follow it over the input range (design review C4-2). The stage is built only from primitives, each drawn as a cell of its own, inside a tie ring on VSS inside an isolation ring on VDD (gilvar/blocks/preamp.py, cells/preamp.spice).

| Port | Direction | Level | Net |
| --- | --- | --- | --- |
| INP, INN | input | common mode 0.95 V to 1.10 V | bases of the pair; INP's collector is OUTN |
| OUTP, OUTN | output | VDD - 0.12 V to VDD - 0.20 V | collectors, loads and feeds, into the latch's input pair; OUTP rises with INP |
| IBIAS | input | 10 uA into the pin | drain and gate of the tail's reference units |
| VDD, VSS | supply | 1.08 V to 1.32 V | VDD on the loads' far ends, the load dummies, the feeds' sources and the isolation ring; VSS on the ties and the tie ring |

| Instance | Cell | Devices |
| --- | --- | --- |
| pair | hbt_pair_n2 | npn13G2, 2 units a side (ABBA), le = 0.9 um |
| load | preamp_load | rppd, two segments of 0.5 x 6.1 um a side in series (6.3 kohm at typical, 24.4 squares), ABBA with a VDD dummy at each end |
| tail | preamp_tail_row | sg13_lv_nmos of 5 / 1 um fingers in one row: tail_a and tail_b (6 each) on E, reference (2) on IBIAS, replica (1) on FREF, all gates on IBIAS |
| feed | preamp_feed_row | sg13_lv_pmos of 2 / 0.5 um fingers in one row: feed_a on OUTN, feed_reference on FREF, feed_b on OUTP, 2 each, all gates on FREF |

The tail is 12 units against 2 on IBIAS, 60 uA by ratio. The replica draws 5 uA, which the feed reference mirrors one to one into each feed.

## Sizes

gilvar/sizing.py holds the thesis's relations (resolution, regeneration time and Av = gm R with gm = Ic / VT) and two bounds of design review C4-1. least_collector_current is the collector current a side that a gain needs when the output's R C may be at most the settling row's 210 ps: Ic >= Av VT C / tau, whatever part of Ic the feeds carry. load_for_gain is the load a side that gives a gain at a current beside a feed's output resistance. output_capacitance reads C from a pole and a resistance, 1 / (2 pi f R); its test checks 39.79 fF at 500 MHz and 8 kohm by hand.

The sizing came from the feed study (section Feed sources), with the pair cut to 2 units a side. Each npn13G2 unit puts about 3 fF on its collector, so 4 units a side were worth 13 fF of each output's capacitance, and no sizing with them settled. hbt_pair_n2's dVbe sigma is 2.59 mV against 1.78 mV for hbt_pair_n4 (signoff/primitives.toml). It leaves sqrt(4^2 - 2.59^2) = 3.05 mV of the comparator's 4 mV offset row for the latch, the loads and the feeds referred to the input. That budget is not yet measured, because the offset bench and its block are not built.

`python -m gilvar.sizing` predicts the gain at each corner from the operating point of cells/preamp.spice: the pair's collector current is the supply current less the supply current with the inputs at 0 V, which is the feeds' reference alone, and R is each output's resistance at 1 MHz from equal and opposite currents injected into OUTP and OUTN, so the feeds' and the pair's output resistance are in it (run 2026-12-25 21:12 UTC):

| Corner | VCM | Tail | Ic a side | R a side | Outputs | Predicted gain |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | 56.5 uA | 28.20 uA | 6.191 kohm | 1.054 V | 16.59 dB |
| ss, 1.08 V, 80 C | 0.95 V | 58.4 uA | 29.12 uA | 6.914 kohm | 0.910 V | 16.41 dB |
| ff, 1.32 V, -20 C | 0.95 V | 54.7 uA | 27.32 uA | 5.482 kohm | 1.196 V | 16.73 dB |
| res_low_hot | 0.95 V | 58.4 uA | 29.12 uA | 5.621 kohm | 0.939 V | 14.61 dB |
| tt, 1.2 V, 27 C | 1.10 V | 63.1 uA | 31.52 uA | 6.280 kohm | 1.034 V | 17.68 dB |
| ss, 1.08 V, 80 C | 1.10 V | 64.4 uA | 32.12 uA | 6.980 kohm | 0.889 V | 17.35 dB |
| ff, 1.32 V, -20 C | 1.10 V | 61.9 uA | 30.93 uA | 5.599 kohm | 1.176 V | 18.00 dB |
| res_low_hot | 1.10 V | 64.4 uA | 32.12 uA | 5.699 kohm | 0.922 V | 15.59 dB |

## Feed sources

benches/studies/preamp/feed.sp is the stage in schematic with the feeds, the replica and the feed reference, and cw of wiring on each output; the outputs carry the latch and buffer of candidate 5e (schematic). `build/venv/bin/python scripts/preamp_feed_study.py --sizings NAME ...` runs it at the gain row's corners, at ss, 1.08 V, -20 C (ss_cold) and at both ends of the input range, and prints each feed's source-drain voltage beside PSP's saturation voltage (vdss). The first four sizings kept 4 units a side and the 10 / 2 um tail units (run 2026-12-25 20:41 UTC):

| Sizing | Tail units | Load segment | Feed, its reference (L) | cw | Gain, res_low_hot at 0.95 V | Settle, slow_hot at 1.10 V | Output level, lowest | Power, fast_cold at 1.10 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f1 | 12 | 8.6 um | 8 um, 4 um (1 um) | 8 fF | 16.75 dB | 1.617 mV | VDD - 0.220 V | 104.9 uW |
| f2 | 12 | 8.6 um | 16 um, 8 um (1 um) | 8 fF | 17.15 dB | 2.540 mV | VDD - 0.218 V | 105.1 uW |
| f4 | 16 | 6.6 um | 6 um, 2 um (0.5 um) | 8 fF | 16.80 dB | 0.428 mV | VDD - 0.218 V | 132.1 uW |
| f5 | 12 | 8.6 um | 4 um, 2 um (0.5 um) | 4 fF | 16.80 dB | 0.554 mV | VDD - 0.224 V | 104.9 uW |

None of them settles, and every one sits below VDD - 0.20 V at slow_hot and 1.10 V. With 2 units a side (f8, 10 tail units, 10.1 um segments, 3 um feeds) the same sizing settled to 0.54 mV at 8 fF against 1.31 mV to 1.42 mV with 4 units (f7), 20:49 UTC. The rest of the study ran with 2 units a side; from f12 on the tail is 12 units of 5 / 1 um, the unit that the layout draws. Runs 2026-12-25 20:50 to 21:14 UTC (f25 at 21:14):

| Sizing | Load segment | Feed, its reference, fingers | cw | Gain, res_low_hot at 0.95 V | Settle, slow_hot at 1.10 V | Output level, slow_hot at 1.10 V | Feed Vsd against vdss, ss_cold at 0.95 V | Power, fast_cold at 1.10 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| f11 | 8.1 um | 4 um, 2 um, 1 | 5 fF | 15.95 dB | 0.143 mV | VDD - 0.209 V | 0.159 V, 0.168 V | 104.1 uW |
| f14 | 7.6 um | 5 um, 2 um, 2 | 5 fF | 14.24 dB | 0.121 mV | VDD - 0.173 V | 0.122 V, 0.167 V | 103.2 uW |
| f19 | 7.6 um | 8 um, 4 um, 2 | 5 fF | 15.27 dB | 0.167 mV | VDD - 0.190 V | 0.135 V, 0.138 V | 103.4 uW |
| f24 | 6.3 um | 4 um, 4 um, 2 | 10 fF | 14.32 dB | 0.120 mV | VDD - 0.195 V | 0.145 V, 0.138 V | 103.4 uW |
| f25 | 6.1 um | 4 um, 4 um, 2 | 10 fF | 14.03 dB | 0.106 mV | VDD - 0.189 V | 0.141 V, 0.138 V | 103.4 uW |
| f26 | 7.6 um | 9 um, 4 um, 2 | 6 fF | 14.98 dB | 0.230 mV | VDD - 0.179 V | 0.126 V, 0.138 V | 103.4 uW |
| f27 | 7.1 um | 7 um, 4 um, 2 | 6 fF | 14.86 dB | 0.135 mV | VDD - 0.188 V | 0.136 V, 0.138 V | 103.4 uW |

The feeds work in a narrow window. The outputs may drop at most 0.20 V at slow_hot, and a feed saturates only when the drop exceeds its vdss, 0.138 V at ss_cold and 0.178 V on a hot die. The drop at slow_hot and 1.10 V is 1.35 times the drop at ss_cold and 0.95 V, because the current and the resistors both rise, so the drop at ss_cold can be at most 0.148 V. More feed current at the same width raises vdss (f14 loses gain to feeds in triode), and wider feeds add capacitance (f26). In the stage built the feeds carry 15 % of the collector current. That lets the loads be 1.18 times larger for the same drop, 1.4 dB, of which their output resistance takes back 0.4 dB at res_low_hot (section Feed headroom).

## Layout

The tail row and the pair stand centred on the axis, the tail at the bottom. Above the pair stand the load and the feed row side by side, the load mirrored so that its terminals face the pair, the band no wider than the pair. Every connection between cells is a Metal5 wire on a via stack, landed on the port's net where nothing of another net lies above it. Each output drops from its load terminal and from its feed's drain straight to its collector bar, which runs the pair's width. The two outputs are mirror images about the load's own axis and about the feed row's. E runs from the pair's emitter bar down to the tail's E track, and FREF from the replica past the pair's right end to the feed reference. The loads' far ends, the dummies and the feeds' sources each rise to the isolation ring, and a Metal5 bar over the ring joins the two far ends, VDD entering it midway between them. The load's tie and the tail's VSS run to the tie ring. The pair's own tie reaches the tie ring on Metal1. In a single row HbtPair now sets its CB bar 0.85 um above CA, where it was 0.4 um (HbtPair note).

In the comparator the stage is drawn as comparator_preamp, with exits: OUTP and OUTN also rise on Metal5 from the collector bars through the gap between the load and the feed row to the cell's top edge, and the feeds' VDD lands 1 um further right to keep clear of OUTP's exit (Comparator note). Its figures there are the comparator's; the figures below are of preamp, without exits.

![preamp as built](images/preamp.png)

preamp as built (rendered by `build/venv/bin/python scripts/render.py build/gds/preamp.gds doc/images/preamp.png 640 740`): the tail row at the bottom, the pair above it, the load at the upper left and the feed row at the upper right, inside the tie ring and the isolation ring.

The floorplan sum is the pair's width, 26.28 um, by the column of tail (6.905 um), pair (7.11 um) and load (14.39 um) with two gaps of 1.5 um, 31.405 um, and 4.3 um of rings and gaps each side: 34.88 x 40.005 um, 1395.4 um2. That is the area goal in signoff/preamp.toml, and the cell meets it exactly. The wiring goal is 64 fF.

| Figure | Before (16:15 UTC) | After (21:23 UTC) |
| --- | --- | --- |
| size | 81.07 x 53.0 um, 4296.7 um2 | 34.88 x 40.005 um, 1395.4 um2 |
| wiring, all nets | 138.4 fF | 63.7 fF |
| OUTP, OUTN | 12.8 fF, 11.2 fF | 5.59 fF, 5.74 fF |
| OUTP to OUTN | 4.9 fF | 1.71 fF |

The outputs' wiring is 0.15 fF apart, inside the 0.3 fF target, and 0.6 fF to 0.7 fF over the 5 fF target each. 3.1 fF to 3.2 fF of each is the pair's own collector bars (hbt_pair_n2 extracted alone), 1.09 fF of that between them. In the block each output couples 1.6 fF to 1.8 fF to VSS, 0.9 fF to VDD, 0.9 fF to 1.1 fF to E and 1.71 fF to the other output. In between, on the compact MOS rows with the old floorplan, the stage was 3332.0 um2 with 110.7 fF (`signoff run signoff/preamp.toml`, 19:58 UTC).

| Check | Result |
| --- | --- |
| DRC, LVS, PEX | pass (`signoff run signoff/preamp.toml`, 2026-12-25 21:23 UTC) |
| centroid | pair and load, each in a box around its cell, the load's inner nets found by points on them: offset 0.0 nm (tests/test_preamp.py) |
| rings | tie ring and isolation ring round the core (tests/test_preamp.py) |

The tail and the feeds have no centroid statement: they set currents whose accuracy counts only through the gain and power rows. The centroid check normally lets an rppd body conduct, so that a series chain carries its terminal's net. Here both chains end on VDD, so OUTN, VDD and OUTP would be one net to it. The load's statement therefore holds the bodies open and finds each side by its inner net, the one between its two segments (tests/test_preamp.py moves one load segment by 10 nm in the block and the check reports it).

## Measured

The benches load the outputs with the latch and buffer block itself, extracted, with CLK low, so the input pair's gates and their wiring are the load (signoff/preamp.toml runs both cells). IBIAS is 10 uA from its own source at VDD. Before is the stage of 4 units a side without feeds (`signoff run signoff/preamp.toml`, 2026-12-25 16:15 UTC, the old latch as the load); after is this one (21:23 UTC, candidate 5e as the load). Current is all that VDD delivers into the stage, the feed reference's 5 uA included.

| Corner | VCM | Gain, before | Gain, after | f3db, before | f3db, after | Current, after | Headroom, after |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | 16.00 dB | 16.27 dB | 505 MHz | 1127 MHz | 62.7 uA | 52.3 mV |
| ss, 1.08 V, 80 C | 0.95 V | 15.62 dB | 16.02 dB | 437 MHz | 980 MHz | 64.2 uA | 28.0 mV |
| ff, 1.32 V, -20 C | 0.95 V | 16.37 dB | 16.48 dB | 584 MHz | 1294 MHz | 61.5 uA | 74.2 mV |
| res_low_hot | 0.95 V | 13.96 dB | 14.25 dB | 531 MHz | 1179 MHz | 64.2 uA | 56.6 mV |
| ss, 1.08 V, -20 C | 0.95 V | not run | 17.58 dB | not run | 1014 MHz | 55.9 uA | 55.9 mV |
| tt, 1.2 V, 27 C | 1.10 V | 16.76 dB | 17.35 dB | 502 MHz | 1120 MHz | 69.4 uA | 31.3 mV |
| ss, 1.08 V, 80 C | 1.10 V | 16.29 dB | 16.95 dB | 431 MHz | 969 MHz | 70.2 uA | 6.8 mV |
| ff, 1.32 V, -20 C | 1.10 V | 17.24 dB | 17.73 dB | 582 MHz | 1290 MHz | 68.7 uA | 53.8 mV |
| res_low_hot | 1.10 V | 14.62 dB | 15.21 dB | 525 MHz | 1167 MHz | 70.2 uA | 39.3 mV |
| ss, 1.08 V, -20 C | 1.10 V | not run | 18.80 dB | not run | 1006 MHz | 62.9 uA | 31.3 mV |

| Figure | VCM 0.95 V, before | VCM 1.10 V, before | VCM 0.95 V, after | VCM 1.10 V, after | Bar |
| --- | --- | --- | --- | --- | --- |
| settle at ss, 80 C | 1.947 mV | 2.001 mV | 0.106 mV | 0.096 mV | at most 0.25 mV |
| power at ff, -20 C | 63.4 uW | 68.7 uW | 94.4 uW | 103.9 uW | at most 110 uW (preamp_budget); 66 uW printed (stretch) |

The gain row (at least 12 dB) holds with 2.25 dB to spare at res_low_hot and 0.95 V. Settling holds with 0.14 mV to spare, and the 110 uW budget with 6.1 uW. The headroom row (outputs at or above VDD - 0.20 V at slow_hot and ss_cold, both ends) holds by 6.8 mV at slow_hot and 1.10 V. The typical gain is 0.32 dB and 0.33 dB under the sizing module's prediction, within the 1 dB that `make prediction` allows. The prediction leaves out the base current and the latch's input on the outputs.

The stretch row preamp_power (66 uW) prints its miss. The 110 uW budget row is the preamplifier's share of the comparator's 250 uW row under this change: the latch, buffers and CLK keep 111 uW, and the rest is margin.

## Feed headroom

`build/venv/bin/python scripts/preamp_study.py feeds` finds the feed fingers in the extracted netlist (PMOS with a terminal on OUTP or OUTN) and prints each one's source-drain voltage, PSP's vdss and its output resistance at the preamp_ac bench's operating point (run 2026-12-25 21:23 UTC):

| Corner | VCM | Vsd, OUTN's feed | Vsd, OUTP's feed | vdss | Least margin |
| --- | --- | --- | --- | --- | --- |
| ss, 1.08 V, 80 C | 1.10 V | 0.193 V | 0.193 V | 0.178 V | +14.7 mV |
| ss, 1.08 V, -20 C | 0.95 V | 0.144 V | 0.144 V | 0.138 V | +5.6 mV |
| tt, 1.2 V, 27 C | 0.95 V | 0.148 V | 0.148 V | 0.162 V | -13.9 mV |
| ff, 1.32 V, -20 C | 0.95 V | 0.126 V | 0.126 V | 0.147 V | -21.0 mV |
| res_low_hot | 0.95 V | 0.143 V | 0.143 V | 0.178 V | -35.0 mV |

The feeds are in saturation at the two points that the brief names, by 14.7 mV and 5.6 mV. Elsewhere at 0.95 V they drop out of it. A feed out of saturation still carries most of its current, but its output resistance falls: at res_low_hot and 0.95 V it is 119.7 kohm a side against about 6.0 kohm of the load, which costs 0.4 dB. Until the far ends of the loads were joined on a Metal5 bar, OUTP's load reached the VDD label through about 150 ohm more of the isolation ring and its mesh than OUTN's, and the outputs sat 2.32 mV apart with the inputs equal at typical (about 0.35 mV referred to the input; the feeds' currents differed by 0.3 %, so the loads set it). With the bar they sit 0.02 mV apart (scratch operating point on the extracted netlists, 21:23 UTC).

## Gain against settling

Two project rows ask for more gain: preamp_gain_target, 22.9 dB for 70 mV at the latch, and preamp_gain_share, 18 dB, what the feeds were to buy inside the 110 uW share. Both stand in signoff/pending with their best figures. The bound of design review C4-1, with the capacitance measured on the extracted stage: at ss and 80 C, R is 7.016 kohm a side (gilvar.sizing.operating_point on the extracted netlist of 21:23 UTC) and f3db 980 MHz, so each output carries 23.1 fF (output_capacitance), and R C is 162 ps against the 210 ps that the settle row allows. At res_low_hot, R is 1.226 times lower. For 18 dB at res_low_hot with R C at most 210 ps at ss and 80 C, least_collector_current gives 32.6 uA a side, against the 29.05 uA that the stage carries at 0.95 V. That is 12 % more tail, and about 114 uW at fast_cold and 1.10 V against 110 uW. 22.9 dB needs 57.3 uA a side, 115 uA of tail. gilvar.sizing.gain_bound_table holds this bound with the measured capacitance, the loads' spread and the feed's output resistance (119.7 kohm), and `python -m gilvar.sizing` prints it. At the bound's current the load beside the feed would be 7.902 kohm at the gain's corner, which the headroom row does not allow.

Nor can the loads rise at this current, which the bound would allow by up to 1.29 times: the outputs may drop at most 0.20 V at slow_hot and already drop 0.195 V, and a larger share on the feeds takes them out of saturation or adds their capacitance (section Feed sources). Three sizings were drawn and extracted (`signoff run signoff/preamp.toml`):

| Attempt | Sizing | Gain, res_low_hot at 0.95 V | Settle, slow_hot at 1.10 V | Headroom, slow_hot at 1.10 V | Run |
| --- | --- | --- | --- | --- | --- |
| 1 | f19: 7.6 um segments, 8 um feeds | 15.47 dB | 0.489 mV | +5.5 mV | 20:59 and 21:04 UTC |
| 2 | f24: 6.3 um segments, 4 um feeds | 14.58 dB | 0.165 mV | -0.37 mV | 21:05 UTC |
| 3 | f25: 6.1 um segments, 4 um feeds | 14.29 dB | 0.145 mV | +5.5 mV | 21:07 UTC |

Attempt 3 with the collector bars 0.85 um apart settles to 0.097 mV (21:09 UTC). With the loads' VDD bar (21:23 UTC) it gives 14.25 dB and 0.096 mV, and is the stage built. Attempt 1, which bought 1.2 dB with larger loads and feeds, settled to twice the bar. In schematic, f26 and f27 took the loads back up with wider feeds: f27 gains 0.8 dB on f25 and keeps settling, but its feeds leave saturation at ss_cold by 2 mV, and f26's settling is 0.23 mV in schematic, where extraction has doubled it every time.

## Settling

Before this change the stage settled to 2.0 mV at ss and 80 C after extraction, against 0.12 mV to 0.13 mV in schematic. Its outputs carried 12.8 fF and 11.2 fF of wiring, 4.9 fF of it between them, and 4 npn13G2 units a side. Two things took it to 0.106 mV: 2 units a side, which halved the collectors' own capacitance, and the floorplan, which cut each output's wiring to 5.6 fF and the coupling between them to 1.7 fF. The extracted f3db is 980 MHz at ss and 80 C against 437 MHz before.

## Offset staircase

This study ran on the stage before the feeds, with 4 units a side and the old latch, and has not been repeated on the stage built now.

`build/venv/bin/python scripts/preamp_study.py offset` runs the offset bench's staircase once on the extracted preamp followed by the extracted latch_buffer (the netlists of the last `signoff run signoff/preamp.toml`), at 0.95 V, with CLK at 500 MHz and a 5 ps maximum step, no mismatch drawn. The coarse pass steps from -24 mV to +24 mV in 4 mV steps, one a cycle, and the fine pass runs across the bracket it found in the same ngspice run (alterparam and reset), either as a ramp of 0.5 mV steps or as three halvings of the bracket, one cycle each from the operating point. Each run's core-seconds are its own user and system time from wait4. Run 2026-12-25 16:30 UTC, four runs side by side:

| Corner | Coarse decisions | Bracket | Offset, ramp | Offset, bisection | Core-s, ramp | Core-s, bisection |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | - - - - - - + + + + + + + | -4 mV to 0 mV | -1.75 mV | -1.75 mV | 29.5 | 21.7 |
| ss, 1.08 V, 80 C | - - - - - - + + + + + + + | -4 mV to 0 mV | -0.75 mV | -0.75 mV | 31.9 | 24.3 |

Both forms of the fine pass are over the 12 core-s that design review DR5 allows a run, the bisection by 10 to 12 core-s. The coarse pass alone takes 27 ns of the ramp's 46 ns. At 24 core-s a run, the block's offset rows (40 samples at three corners at 0.95 V, three runs at 1.10 V and 40 samples at typical there, 163 runs) would take about 65 core-minutes, about 33 minutes on two cores, against the 10 minutes that DR5 budgeted. The span, the samples and the corners are not cut here, so the comparator's offset bench has to find the time elsewhere, in a shorter reset phase of the staircase or a cheaper extraction.

The two forms agree at both corners, which checks the bisection against the ramp. The same staircase on the committed netlists settles on 0 mV to +0.5 mV (scratch run 16:20 UTC), so the offset is systematic and comes from the layouts. Before the latch's pairs were drawn alike (Latch and buffer note, section Systematic offset) the runs gave -4.25 mV and -2.75 mV (16:21 UTC), and swapping one extracted netlist at a time for its schematic at typical (scratch runs 16:22 UTC) put -2.75 mV of it on the latch and buffer and -0.75 mV on the preamplifier, whose OUTP carries 1.6 fF more than OUTN. A systematic offset leaves the locked sigma row alone but moves every decision threshold of a flash by as much.

## Corner crossings

`build/venv/bin/python scripts/preamp_study.py crossings` runs the preamp_ac bench on the extracted preamp and latch_buffer at the crossings that the specification's ranges allow and the locked corners do not run. Run 2026-12-25 21:28 UTC on the stage built, against the stage before the feeds (16:18 UTC). ff_res_high_hot was added after the review of change C5 (C5-4), and the headroom column with it:

| Crossing | MOS | Resistors | npn | VDD | Temp | Gain at 0.95 V | Gain at 1.10 V | f3db at 0.95 V | Current at 0.95 V | Headroom at 1.10 V | Gain at 0.95 V, before |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | ss | wcs | wcs | 1.08 V | -20 C | 17.58 dB | 18.80 dB | 1014 MHz | 55.9 uA | 31.3 mV | 17.47 dB |
| ff_hot | ff | bcs | bcs | 1.08 V | 80 C | 14.96 dB | 15.86 dB | 1240 MHz | 69.1 uA | 29.8 mV | 14.46 dB |
| sf_hot | sf | typ | typ | 1.08 V | 80 C | 15.40 dB | 16.33 dB | 1101 MHz | 65.7 uA | 20.7 mV | 15.00 dB |
| fs_hot | fs | typ | typ | 1.08 V | 80 C | 15.69 dB | 16.59 dB | 1096 MHz | 67.6 uA | 14.5 mV | 15.19 dB |
| ff_res_high | ff | wcs | bcs | 1.32 V | -20 C | 18.27 dB | 19.46 dB | 1081 MHz | 61.5 uA | 24.7 mV | 18.04 dB |
| ss_res_low_cold | ss | bcs | wcs | 1.08 V | -20 C | 15.82 dB | 17.10 dB | 1216 MHz | 55.9 uA | 59.5 mV | 15.80 dB |
| ff_res_high_hot | ff | wcs | bcs | 1.08 V | 80 C | 16.73 dB | 17.59 dB | 1032 MHz | 69.1 uA | -4.6 mV | not run |

Every crossing holds 12 dB at both ends, the lowest being ff with low resistors on a hot die (14.96 dB), so no crossing becomes a row. The outputs' headroom misses at ff_res_high_hot and 1.10 V by 4.6 mV: there the tail runs furthest over its ratio into high loads, and the feeds, whose replica's drain sits at a fixed level, do not follow the tail. It is a listed miss; the headroom row keeps the brief's two points. ss_cold is now a corner of signoff/preamp.toml for the headroom row, so the gain rows run there too. The diode-connected tail's lowest current comes at ss and -20 C, as change C2 expected, and costs no gain there because the loads are high.

## Base-collector forward bias

At 1.10 V the bases sit above the collectors wherever the loads drop more than VDD - 1.10 V. `build/venv/bin/python scripts/preamp_study.py forward` takes the output level and the tail current at each corner from the operating point of cells/preamp.spice and compares one npn13G2 unit's collector current there with the same unit's at zero base-collector bias, at the same emitter current, the tail shared by 4 units (run 2026-12-25 21:11 UTC):

| Corner | Vbc at 1.10 V | Emitter current | Collector current | At Vbc = 0 | Change |
| --- | --- | --- | --- | --- | --- |
| ss, 1.08 V, 80 C | 0.211 V | 16.11 uA | 16.0598 uA | 16.0598 uA | 0.0000 % |
| tt, 1.2 V, 27 C | 0.066 V | 15.78 uA | 15.7600 uA | 15.7601 uA | -0.0006 % |
| ff, 1.32 V, -20 C | -0.076 V | 15.47 uA | 15.4670 uA | 15.4670 uA | 0.0000 % |
| res_low_hot | 0.178 V | 16.11 uA | 16.0599 uA | 16.0599 uA | 0.0000 % |

The forward bias costs under 0.001 % of collector current against the 1 % allowed: 0.21 V across the base-collector junction of npn13G2 conducts nothing to speak of at 80 C. The stage before the feeds gave -0.0004 % at 0.225 V (20:40 UTC).

## Extraction of the npn13G2 nets

`build/venv/bin/python scripts/preamp_study.py resistors` counts the wiring resistors that the extraction wrote on the nets of the pair's terminals (netlist of 2026-12-25 21:23 UTC):

| Net | Wiring resistors | Where |
| --- | --- | --- |
| E | 12 | all between the tail's drains and the one node on which all four emitters sit |
| OUTP | 2 | 47.7 ohm and 78.3 ohm in the Metal5 wires to the load and the feed; both collectors on one node |
| OUTN | 2 | 48.1 ohm and 78.7 ohm in the Metal5 wires to the load and the feed; both collectors on one node |

So, as on the bare pairs, the extraction writes no resistance in the wiring of the npn13G2 terminals themselves, and an asymmetry there can't show as an offset in any bench. The 'tool:' note stands beside the parasitics setting in signoff/preamp.toml. By hand, one square of Metal1 (110 mohm a square in the kit's Magic extraction rules) more in one side's common emitter path, at the built tail (32.1 uA a side at ss and 80 C and 1.10 V), gives 32.1 uA x 0.110 ohm = 3.5 uV of offset, and one square in a single unit's lead half of that. Both are three orders below the 4 mV limit.

## Open items

- preamp_gain_target (22.9 dB) and preamp_gain_share (18 dB) stand as pending rows with their best figures and the bound above. `make test` runs signoff/preamp.toml whole, so it ends in SIGNOFF OPEN while they stand, and in FAIL on any other miss.
- preamp_power is a stretch row and prints its miss (103.9 uW against 66 uW); the binding budget is preamp_budget.
- The feeds leave saturation at 0.95 V at typical, fast_cold and res_low_hot; only the brief's two points are held.
- The outputs sit 4.6 mV below VDD - 0.20 V at the crossing ff_res_high_hot and 1.10 V (design review C5-4).
- The offset budget at 80 C leaves the latch and buffer about 9 mV at the latch's input (design review C5-2); the offset bench is not built.
- Change C5 was reviewed after it was drawn (design review, section Change C5).
- The outputs' wiring is 5.59 fF and 5.74 fF against the 5 fF target.
- The offset staircase has not been re-run on this stage.
