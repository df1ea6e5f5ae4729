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
| load | preamp_load | rppd, two segments of 0.5 x 7.3 um a side in series (about 7.5 kohm at typical, 28.5 squares), ABBA with a VDD dummy at each end |
| tail | preamp_tail_row | sg13_lv_nmos of 5 / 1 um fingers in one row: tail_a and tail_b (5 each) on E, reference (2) on IBIAS, replica (1) on FREF, all gates on IBIAS |
| feed | preamp_feed_row | sg13_lv_pmos of 2 / 0.5 um fingers in one row: feed_a on OUTN, feed_reference on FREF, feed_b on OUTP, 2 each, all gates on FREF |

The tail is 10 units against 2 on IBIAS, 50 uA by ratio. The replica draws 5 uA, which the feed reference mirrors one to one into each feed. The units run in weak inversion, so the tail delivers more than its ratio where the emitter sits high: 57.5 uA at ff, 1.32 V, 80 C and 1.10 V against 42.1 uA at ss, 1.08 V, -20 C and 0.95 V (operating points of cells/comparator.spice, 2026-12-26 07:53 UTC). The tail was cut from 12 units and the loads lengthened from 6.1 um for the comparator's power row at that corner (Changes to the plan, section C7).

## Sizes

gilvar/sizing.py holds the thesis's relations (resolution, regeneration time and Av = gm R with gm = Ic / VT) and two bounds of design review C4-1. least_collector_current is the collector current a side that a gain needs when the output's R C may be at most the settling row's 210 ps: Ic >= Av VT C / tau, whatever part of Ic the feeds carry. load_for_gain is the load a side that gives a gain at a current beside a feed's output resistance. output_capacitance reads C from a pole and a resistance, 1 / (2 pi f R); its test checks 39.79 fF at 500 MHz and 8 kohm by hand.

The sizing came from the feed study (section Feed sources), with the pair cut to 2 units a side, and then from the comparator's power at fast_hot. Each npn13G2 unit puts about 3 fF on its collector, so 4 units a side were worth 13 fF of each output's capacitance, and no sizing with them settled. hbt_pair_n2's dVbe sigma is 2.59 mV against 1.78 mV for hbt_pair_n4 (signoff/primitives.toml). It leaves sqrt(4^2 - 2.59^2) = 3.05 mV of the comparator's 4 mV offset row for the latch, the loads and the feeds referred to the input. That budget is not yet measured, because the offset bench and its block are not built.

`python -m gilvar.sizing` predicts the gain at each corner from the operating point of cells/preamp.spice: the pair's collector current is the supply current less the supply current with the inputs at 0 V, which is the feeds' reference alone, and R is each output's resistance at 1 MHz from equal and opposite currents injected into OUTP and OUTN, so the feeds' and the pair's output resistance are in it (run 2026-12-26 07:53 UTC):

| Corner | VCM | Tail | Ic a side | R a side | Outputs | Predicted gain |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | 47.25 uA | 23.59 uA | 7.230 kohm | 1.062 V | 16.38 dB |
| ss, 1.08 V, 80 C | 0.95 V | 48.88 uA | 24.36 uA | 8.121 kohm | 0.918 V | 16.26 dB |
| ff, 1.32 V, -20 C | 0.95 V | 45.72 uA | 22.85 uA | 6.351 kohm | 1.203 V | 16.46 dB |
| res_low_hot | 0.95 V | 48.88 uA | 24.36 uA | 6.564 kohm | 0.945 V | 14.41 dB |
| tt, 1.2 V, 27 C | 1.10 V | 52.78 uA | 26.35 uA | 7.377 kohm | 1.042 V | 17.52 dB |
| ss, 1.08 V, 80 C | 1.10 V | 53.89 uA | 26.86 uA | 8.231 kohm | 0.898 V | 17.22 dB |
| ff, 1.32 V, -20 C | 1.10 V | 51.74 uA | 25.86 uA | 6.542 kohm | 1.184 V | 17.79 dB |
| res_low_hot | 1.10 V | 53.89 uA | 26.86 uA | 6.687 kohm | 0.929 V | 15.42 dB |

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

The floorplan sum is the pair's width, 26.28 um, by the column of tail (6.905 um), pair (7.11 um) and load (14.39 um with 6.1 um segments) with two gaps of 1.5 um, 31.405 um, and 4.3 um of rings and gaps each side: 34.88 x 40.005 um, 1395.4 um2. That is the area goal in signoff/preamp.toml. The 7.3 um segments make the load 1.2 um taller, so the cell is 34.88 x 41.205 um, 1437.2 um2, and the goal stands in signoff/pending. The wiring goal is 64 fF.

| Figure | 4 units a side, no feeds (2026-12-25 16:15 UTC) | As built (2026-12-26 07:36 UTC) |
| --- | --- | --- |
| size | 81.07 x 53.0 um, 4296.7 um2 | 34.88 x 41.205 um, 1437.2 um2 |
| wiring, all nets | 138.4 fF | 63.4 fF |
| OUTP, OUTN | 12.8 fF, 11.2 fF | 5.59 fF, 5.75 fF |
| OUTP to OUTN | 4.9 fF | 1.71 fF |

The outputs' wiring is 0.16 fF apart, inside the 0.3 fF target, and 0.6 fF to 0.8 fF over the 5 fF target each. 3.1 fF to 3.2 fF of each is the pair's own collector bars (hbt_pair_n2 extracted alone), 1.09 fF of that between them. In the block each output couples 1.6 fF to 1.8 fF to VSS, 0.9 fF to VDD, 0.9 fF to 1.1 fF to E and 1.71 fF to the other output (the extracted netlist of 07:36 UTC). In between, on the compact MOS rows with the old floorplan, the stage was 3332.0 um2 with 110.7 fF (`signoff run signoff/preamp.toml`, 19:58 UTC).

| Check | Result |
| --- | --- |
| DRC, LVS, PEX | pass (`signoff run signoff/preamp.toml`, 2026-12-26 07:36 UTC) |
| centroid | pair and load, each in a box around its cell, the load's inner nets found by points on them: offset 0.0 nm (tests/test_preamp.py) |
| rings | tie ring and isolation ring round the core (tests/test_preamp.py) |

The tail and the feeds have no centroid statement: they set currents whose accuracy counts only through the gain and power rows. The centroid check normally lets an rppd body conduct, so that a series chain carries its terminal's net. Here both chains end on VDD, so OUTN, VDD and OUTP would be one net to it. The load's statement therefore holds the bodies open and finds each side by its inner net, the one between its two segments (tests/test_preamp.py moves one load segment by 10 nm in the block and the check reports it).

## Measured

The benches load the outputs with the latch and buffer block itself, extracted, with CLK low, so the input pair's gates and their wiring are the load (signoff/preamp.toml runs both cells). IBIAS is 10 uA from its own source at VDD. Current is all that VDD and the bases deliver into the stage, the feed reference's branch included. `signoff run signoff/preamp.toml`, 2026-12-26 07:36 UTC, extracted:

| Corner | VCM | Gain | f3db | Current | Power | Headroom |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 0.95 V | 16.08 dB | 933 MHz | 53.6 uA | 76.2 uW | 60.2 mV |
| ss, 1.08 V, 80 C | 0.95 V | 15.89 dB | 810 MHz | 54.7 uA | 69.7 uW | 36.2 mV |
| ff, 1.32 V, -20 C | 0.95 V | 16.22 dB | 1076 MHz | 52.6 uA | 82.6 uW | 81.6 mV |
| res_low_hot | 0.95 V | 14.06 dB | 978 MHz | 54.7 uA | 69.7 uW | 63.3 mV |
| ss, 1.08 V, -20 C | 0.95 V | 17.44 dB | 838 MHz | 47.7 uA | 62.2 uW | 63.4 mV |
| tt, 1.2 V, 27 C | 1.10 V | 17.21 dB | 924 MHz | 59.1 uA | 82.8 uW | 39.8 mV |
| ss, 1.08 V, 80 C | 1.10 V | 16.84 dB | 799 MHz | 59.7 uA | 75.1 uW | 15.6 mV |
| ff, 1.32 V, -20 C | 1.10 V | 17.55 dB | 1066 MHz | 58.6 uA | 90.6 uW | 62.0 mV |
| res_low_hot | 1.10 V | 15.06 dB | 966 MHz | 59.7 uA | 75.1 uW | 46.5 mV |
| ss, 1.08 V, -20 C | 1.10 V | 18.70 dB | 829 MHz | 53.6 uA | 68.6 uW | 39.4 mV |

The settle bench leaves 0.222 mV at ss and 80 C at 0.95 V and 0.221 mV at 1.10 V, referred to the input, 1 ns after the step.

The gain row (at least 12 dB) holds with 2.06 dB to spare at res_low_hot and 0.95 V. Settling holds with 0.03 mV to spare, and the 110 uW budget with 19.4 uW. The headroom row (outputs at or above VDD - 0.20 V at slow_hot and ss_cold, both ends) holds by 15.6 mV at slow_hot and 1.10 V. The typical gain is 0.30 dB and 0.31 dB under the sizing module's prediction, within the 1 dB that `make prediction` allows. The prediction leaves out the base current and the latch's input on the outputs.

The stretch row preamp_power (66 uW) prints its miss. The 110 uW budget row is the preamplifier's share of the comparator's 250 uW row; the comparator's own power rows, at fast_hot and at the threshold, are the bar (Comparator note, section Measured).

## Feed headroom

`build/venv/bin/python scripts/preamp_study.py feeds` finds the feed fingers in the extracted netlist (PMOS with a terminal on OUTP or OUTN) and prints each one's source-drain voltage, PSP's vdss and its output resistance at the preamp_ac bench's operating point (run 2026-12-26 07:50 UTC, on the extraction of 07:36 UTC). Both feeds read alike to 0.1 mV:

| Corner | VCM | Vsd | vdss | Margin |
| --- | --- | --- | --- | --- |
| ss, 1.08 V, 80 C | 1.10 V | 0.184 V | 0.178 V | +6.0 mV |
| ss, 1.08 V, -20 C | 0.95 V | 0.137 V | 0.138 V | -1.9 mV |
| ss, 1.08 V, -20 C | 1.10 V | 0.161 V | 0.138 V | +22.1 mV |
| tt, 1.2 V, 27 C | 0.95 V | 0.140 V | 0.162 V | -21.8 mV |
| ff, 1.32 V, -20 C | 0.95 V | 0.118 V | 0.147 V | -28.5 mV |
| res_low_hot | 0.95 V | 0.137 V | 0.178 V | -41.7 mV |

Of the two points that the brief names the feeds are in saturation at slow_hot and 1.10 V, by 6.0 mV, and 1.9 mV out of it at ss_cold and 0.95 V, where the outputs now drop 0.137 V against 0.144 V with the tail of 12 units; that is a listed miss. Elsewhere at 0.95 V they drop further out. A feed out of saturation still carries most of its current, but its output resistance falls: at res_low_hot and 0.95 V it is 103.8 kohm a side against about 7.0 kohm of the load, which costs about 0.6 dB. Until the far ends of the loads were joined on a Metal5 bar, OUTP's load reached the VDD label through about 150 ohm more of the isolation ring and its mesh than OUTN's, and the outputs sat 2.32 mV apart with the inputs equal at typical (about 0.35 mV referred to the input; the feeds' currents differed by 0.3 %, so the loads set it). With the bar they sit 0.02 mV apart (scratch operating point on the extracted netlists, 21:23 UTC).

## Gain against settling

Two project rows ask for more gain: preamp_gain_target, 22.9 dB for 70 mV at the latch, and preamp_gain_share, 18 dB, what the feeds were to buy inside the 110 uW share. Both stand in signoff/pending with their best figures. The bound below and the three attempts were worked on the stage with the tail of 12 units and 6.1 um loads (the extraction of 2026-12-25 21:23 UTC) and have not been recomputed for the stage built now, whose current the comparator's power row at fast_hot caps as well. The bound of design review C4-1, with the capacitance measured on the extracted stage: at ss and 80 C, R is 7.016 kohm a side (gilvar.sizing.operating_point on the extracted netlist of 21:23 UTC) and f3db 980 MHz, so each output carries 23.1 fF (output_capacitance), and R C is 162 ps against the 210 ps that the settle row allows. At res_low_hot, R is 1.226 times lower. For 18 dB at res_low_hot with R C at most 210 ps at ss and 80 C, least_collector_current gives 32.6 uA a side, against the 29.05 uA that the stage carries at 0.95 V. That is 12 % more tail, and about 114 uW at fast_cold and 1.10 V against 110 uW. 22.9 dB needs 57.3 uA a side, 115 uA of tail. gilvar.sizing.gain_bound_table holds this bound with the measured capacitance, the loads' spread and the feed's output resistance (119.7 kohm), and `python -m gilvar.sizing` prints it. At the bound's current the load beside the feed would be 7.902 kohm at the gain's corner, which the headroom row does not allow.

Nor can the loads rise at this current, which the bound would allow by up to 1.29 times: the outputs may drop at most 0.20 V at slow_hot and already drop 0.195 V, and a larger share on the feeds takes them out of saturation or adds their capacitance (section Feed sources). Three sizings were drawn and extracted (`signoff run signoff/preamp.toml`):

| Attempt | Sizing | Gain, res_low_hot at 0.95 V | Settle, slow_hot at 1.10 V | Headroom, slow_hot at 1.10 V | Run |
| --- | --- | --- | --- | --- | --- |
| 1 | f19: 7.6 um segments, 8 um feeds | 15.47 dB | 0.489 mV | +5.5 mV | 20:59 and 21:04 UTC |
| 2 | f24: 6.3 um segments, 4 um feeds | 14.58 dB | 0.165 mV | -0.37 mV | 21:05 UTC |
| 3 | f25: 6.1 um segments, 4 um feeds | 14.29 dB | 0.145 mV | +5.5 mV | 21:07 UTC |

Attempt 3 with the collector bars 0.85 um apart settles to 0.097 mV (21:09 UTC). With the loads' VDD bar (21:23 UTC) it gave 14.25 dB and 0.096 mV, and was the stage built until change C7 cut the tail to 10 units and lengthened the loads to 7.3 um (section Measured). Attempt 1, which bought 1.2 dB with larger loads and feeds, settled to twice the bar. In schematic, f26 and f27 took the loads back up with wider feeds: f27 gains 0.8 dB on f25 and keeps settling, but its feeds leave saturation at ss_cold by 2 mV, and f26's settling is 0.23 mV in schematic, where extraction has doubled it every time.

## Settling

Before this change the stage settled to 2.0 mV at ss and 80 C after extraction, against 0.12 mV to 0.13 mV in schematic. Its outputs carried 12.8 fF and 11.2 fF of wiring, 4.9 fF of it between them, and 4 npn13G2 units a side. Two things took it to 0.106 mV: 2 units a side, which halved the collectors' own capacitance, and the floorplan, which cut each output's wiring to 5.6 fF and the coupling between them to 1.7 fF. The extracted f3db is 980 MHz at ss and 80 C against 437 MHz before. The tail of 10 units with 7.3 um loads (change C7) brought it to 810 MHz and the settle figure to 0.222 mV.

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

`build/venv/bin/python scripts/preamp_study.py crossings` runs the preamp_ac bench on the extracted preamp and latch_buffer at the crossings that the specification's ranges allow and the locked corners do not run (run 2026-12-26 07:50 UTC, on the extraction of 07:36 UTC). ff_res_high_hot was added after the review of change C5 (C5-4). Current is the bench's tail_ua, all that VDD and the bases deliver:

| Crossing | MOS | Resistors | npn | VDD | Temp | Gain at 0.95 V | Gain at 1.10 V | f3db at 0.95 V | Current at 0.95 V | Headroom at 1.10 V |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | ss | wcs | wcs | 1.08 V | -20 C | 17.44 dB | 18.70 dB | 838 MHz | 47.7 uA | 39.4 mV |
| ff_hot | ff | bcs | bcs | 1.08 V | 80 C | 14.76 dB | 15.70 dB | 1027 MHz | 58.9 uA | 37.9 mV |
| sf_hot | sf | typ | typ | 1.08 V | 80 C | 15.23 dB | 16.20 dB | 911 MHz | 56.0 uA | 29.1 mV |
| fs_hot | fs | typ | typ | 1.08 V | 80 C | 15.53 dB | 16.46 dB | 906 MHz | 57.6 uA | 23.1 mV |
| ff_res_high | ff | wcs | bcs | 1.32 V | -20 C | 18.07 dB | 19.33 dB | 893 MHz | 52.6 uA | 34.6 mV |
| ss_res_low_cold | ss | bcs | wcs | 1.08 V | -20 C | 15.63 dB | 16.96 dB | 1010 MHz | 47.7 uA | 66.3 mV |
| ff_res_high_hot | ff | wcs | bcs | 1.08 V | 80 C | 16.59 dB | 17.48 dB | 851 MHz | 58.9 uA | 5.2 mV |

Every crossing holds 12 dB at both ends, the lowest being ff with low resistors on a hot die (14.76 dB), so no crossing becomes a row. The outputs' headroom holds at every crossing, by 5.2 mV at ff_res_high_hot and 1.10 V, where the tail runs furthest over its ratio into high loads and the feeds, whose replica's drain sits at a fixed level, do not follow the tail. ss_cold is a corner of signoff/preamp.toml for the headroom row, so the gain rows run there too. The diode-connected tail's lowest current comes at ss and -20 C, as change C2 expected, and costs no gain there because the loads are high.

## Base-collector forward bias

At 1.10 V the bases sit above the collectors wherever the loads drop more than VDD - 1.10 V. `build/venv/bin/python scripts/preamp_study.py forward` takes the output level and the tail current at each corner from the operating point of cells/preamp.spice and compares one npn13G2 unit's collector current there with the same unit's at zero base-collector bias, at the same emitter current, the tail shared by 4 units (run 2026-12-26 07:51 UTC):

| Corner | Vbc at 1.10 V | Emitter current | Collector current | At Vbc = 0 | Change |
| --- | --- | --- | --- | --- | --- |
| ss, 1.08 V, 80 C | 0.202 V | 13.47 uA | 13.4295 uA | 13.4295 uA | 0.0000 % |
| tt, 1.2 V, 27 C | 0.058 V | 13.19 uA | 13.1767 uA | 13.1767 uA | 0.0000 % |
| ff, 1.32 V, -20 C | -0.084 V | 12.94 uA | 12.9288 uA | 12.9288 uA | 0.0000 % |
| res_low_hot | 0.171 V | 13.47 uA | 13.4295 uA | 13.4295 uA | 0.0000 % |

The forward bias costs under 0.001 % of collector current against the 1 % allowed: 0.20 V across the base-collector junction of npn13G2 conducts nothing to speak of at 80 C.

## Extraction of the npn13G2 nets

`build/venv/bin/python scripts/preamp_study.py resistors` counts the wiring resistors that the extraction wrote on the nets of the pair's terminals (run 2026-12-26 07:51 UTC on the netlist of 07:36 UTC):

| Net | Wiring resistors | Where |
| --- | --- | --- |
| E | 12 | all between the tail's drains and the one node on which all four emitters sit |
| OUTP | 2 | in the Metal5 wires to the load and the feed; both collectors on one node |
| OUTN | 2 | in the Metal5 wires to the load and the feed; both collectors on one node |

So, as on the bare pairs, the extraction writes no resistance in the wiring of the npn13G2 terminals themselves, and an asymmetry there can't show as an offset in any bench. The 'tool:' note stands beside the parasitics setting in signoff/preamp.toml. By hand, one square of Metal1 (110 mohm a square in the kit's Magic extraction rules) more in one side's common emitter path, at the built tail (26.9 uA a side at ss and 80 C and 1.10 V), gives 26.9 uA x 0.110 ohm = 3.0 uV of offset, and one square in a single unit's lead half of that. Both are three orders below the 4 mV limit.

## Open items

- preamp_gain_target (22.9 dB) and preamp_gain_share (18 dB) stand as pending rows with their best figures and the bound above. `make test` runs signoff/preamp.toml whole, so it ends in SIGNOFF OPEN while they stand, and in FAIL on any other miss.
- The area goal stands as a pending row: 1437.2 um2 against the floorplan sum of 1395.4 um2, because the loads are 7.3 um long.
- preamp_power is a stretch row and prints its miss (90.6 uW against 66 uW); the binding budget is preamp_budget.
- The feeds leave saturation at 0.95 V at typical, fast_cold, res_low_hot and ss_cold, by 1.9 mV at ss_cold; only slow_hot at 1.10 V of the brief's two points is held.
- The offset budget at 80 C leaves the latch and buffer about 9 mV at the latch's input (design review C5-2); the offset bench is not built.
- Change C5 was reviewed after it was drawn (design review, section Change C5), and change C7 too (section Change C7).
- The outputs' wiring is 5.59 fF and 5.75 fF against the 5 fF target.
- The offset staircase has not been re-run on this stage.
