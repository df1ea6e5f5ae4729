# MosPair, LatchPair and MosRow

The three primitives carry the latch of the latch and buffer study's choice (the StrongARM, sizing s5) and the plain devices around it. All three are drawn by the MOS engine that draws MosMirror (section Drawing below).

| Primitive | Units | Ports |
| --- | --- | --- |
| MosPair | A units (drain DA, gate GA) and B units (drain DB, gate GB) on a common source S, dummies with every terminal on the bulk | DA DB GA GB S and the bulk |
| LatchPair | A units (drain A, gate B, source SA) and B units (drain B, gate A, source SB), dummies on the bulk | A B SA SB and the bulk, or A B and the bulk with sources = "bulk" |
| MosRow | named devices side by side, each at its own W, L and fingers, with a dummy at each end that is one finger of its neighbour's width and length | every net of its devices, then the bulk |

MosPair and LatchPair take their pattern as a literal string, one row per slash, with an even number of units a side and the same number of dummies at each end of every row, and refuse a pattern whose sides do not share a centroid. A LatchPair's A and B units sit at both ends of the row, and the A and B tracks over it run from end to end, so each output can be taken from either side of the pair's axis.

The centroid check reads the rows of both pairs from the GDS. For LatchPair it is also told the net that each side's gates must reach (B for side A, A for side B), and it names a unit whose gate reaches another net.

## Drawing

![mos_pair_latch as built](images/mos_pair_latch.png)

mos_pair_latch as built (rendered by scripts/render.py from build/gds/mos_pair_latch.gds). A row of units is one strip of diffusion. Each unit is the kit's nmos or pmos PCell, and two neighbours abut so that their touching source or drain columns coincide where both columns are on one net that the units may share. A matched pair or mirror shares only the nets that both of its sides carry (the pair's common source S, the mirror's sources on the supply), so that neither side gains or loses a column on its own nets; a MosRow shares any net. A unit of an odd finger count is turned where that makes a shared column, chosen over the whole row for the most shared columns. Neighbours that share nothing stand 0.21 um apart (Act.b), as do neighbours of different finger widths. A dummy shares only its supply. Where the drawn sides of a pattern would not share a centroid, the row shares only the columns whose mirror places share too, and at the last none, so the pattern's centroid always holds. The centroid check is told each row's unit centres instead of one unit pitch.

A run of neighbours on one gate net shares one poly bar above the strip, and fingers that end short of it (under 0.3 um, or on a lower Activ) rise to it. A bar longer than 1 um is contacted over its middle 1 um alone. A run whose gates are on the supply drops onto its outermost supply column on Metal1, so dummies need no gate track. Every supply column drops onto the tie strip under the row on Metal1, and the tie has one stub, beyond the row's end on the straps' side. Every other column lands a Via1 near its top, or on its own net's track where that track lies on the column, and its net runs on a Metal3 track of the least width (0.2 um at a 0.42 um pitch) over the row. The tracks stack from the row's top down in a stated order: a matched pair puts one side's drain and own source first, the nets both sides share in the middle and the other side's own source and drain last. Gate tracks stack from the pads up. A net with more than one track is joined by a local Metal4 strap among its own stubs. PMOS rows sit in one NWell.

| Cell | Area before | Area now | Goal | Wiring before | Wiring now | Goal |
| --- | --- | --- | --- | --- | --- | --- |
| latch_pair_nmos | 119.7 um2 | 25.8 um2 | 47.9 um2 | 17.7 fF | 6.00 fF | 7.08 fF |
| latch_pair_pmos | 95.1 um2 | 22.1 um2 | 38.0 um2 | 14.0 fF | 3.61 fF | 5.6 fF |
| mos_pair_latch | 116.6 um2 | 27.1 um2 | 46.6 um2 | 17.0 fF | 5.62 fF | 6.8 fF |
| latch_reset_row | 108.0 um2 | 30.0 um2 | 43.2 um2 | 9.5 fF | 3.66 fF | 3.8 fF |
| latch_tail_row | 110.4 um2 | 19.1 um2 | 44.2 um2 | 9.1 fF | 2.50 fF | 3.64 fF |
| buffer_nmos_row | 253.4 um2 | 51.3 um2 | 101.4 um2 | 27.2 fF | 8.72 fF | 10.88 fF |
| buffer_pmos_row | 219.9 um2 | 38.3 um2 | 88.0 um2 | 27.0 fF | 4.38 fF | 10.8 fF |
| mos_mirror_tail | 780.5 um2 | 404.5 um2 | 312.2 um2 | 67.9 fF | 43.69 fF | 27.16 fF |

Area is the GDS bounding box and wiring the sum of the capacitors in signoff's extracted netlist (CELL.area_um2 and CELL.wiring_fF). The goals, at most 40 % of each figure before, stand in signoff/primitives.toml. "Now" is `signoff run signoff/primitives.toml` of 2026-12-25 19:53 UTC, and of 2026-12-26 07:49 UTC for latch_pair_pmos (0.2 um long), latch_tail_row (two halves of 4 um) and buffer_pmos_row (a 4 um tail), which change C7 resized. Every cell meets both goals but mos_mirror_tail, whose two rows stand in the pending list (MosMirror note, section Goals).

The signal nets of the latch cells, each the sum of every capacitor that touches it in the same run, against a target of 3 fF:

| Cell | Nets |
| --- | --- |
| latch_pair_nmos | A 2.99 fF, B 3.24 fF, SA 2.05 fF, SB 1.69 fF |
| latch_pair_pmos | A 2.27 fF, B 2.42 fF (run of 2026-12-26 07:49 UTC) |
| mos_pair_latch | DA 2.01 fF, DB 1.52 fF, S 3.19 fF, GA 1.60 fF, GB 0.93 fF |

B of latch_pair_nmos and S of mos_pair_latch are over the target. The sides are not alike: a stack of tracks puts one side's drain next to the gate tracks and the other's next to the tie, and DA couples 0.57 fF to GA where DB couples 0.05 fF to GB. Two arrangements were measured on these cells: tracks in the order the nets are met from the left with every column landing near its top gave DA 2.35 fF and DB 1.51 fF (scratch run 19:41 UTC), and the stated order with each column landing on its own track, as drawn now, gives the figures above, 0.49 fF apart on DA and DB and 0.25 fF on A and B. Crossing the two sides' tracks at the pair's axis would make them alike, and is left for the latch's redraw.

## Cells

| Cell | Devices | Pattern | Size | Area |
| --- | --- | --- | --- | --- |
| mos_pair_latch | sg13_lv_nmos, 2 um (2 fingers) x 0.13 um, 2 units a side, 4 um a side | DABBAD | 8.6 x 3.155 um | 27.1 um2 |
| latch_pair_nmos | sg13_lv_nmos, 1.5 um x 0.13 um, 2 units a side, 3 um a side, sources SA and SB | DABBAD | 7.07 x 3.655 um | 25.8 um2 |
| latch_pair_pmos | sg13_lv_pmos, 0.15 um x 0.2 um, 2 units a side, sources on VDD | DABBAD | 7.06 x 3.125 um | 22.1 um2 |
| mos_row_tail | sg13_lv_nmos tail 14 um (7 fingers), buffer tail 1 um, reset pair 0.3 um each | | 8.6 x 5.125 um | 44.1 um2 |

The input pair is 0.52 um2 a side (W L), at the size that change C2's settling figure asks. Sizes are from `make` and areas from the signoff run named above.

A random draw of 20 accepted MosPair sets and 20 LatchPair sets (seed 20261229, units 2 to 16 a side, one to four rows, 0 to 4 dummies, NMOS and PMOS, fingers of 0.15 um to 5 um) built clean in the own checks, DRC and LVS on the drawing with one PCell island a unit, all 40 (scripts/random_draw.py, then `signoff run --only drc,lvs`, 2026-12-25 15:17 UTC). On the strips, a draw of 10 sets of each of MosMirror, MosPair, LatchPair and MosRow (seed 20261232) built clean in the own checks, DRC and LVS, all 40 (the same commands, 2026-12-25 19:54 UTC). The 40 sets are kept in tests/cases/draw (compact_*), and tests/test_cases.py builds and checks each.

## Regeneration time constant

benches/latch_pair_nmos.sp feeds the pair's joined sources with 300 uA and each output with 150 uA from an ideal source, loads each output with 6 fF, and releases the outputs 1 mV apart. The time constant is the time from 2 mV to 16 mV of output difference divided by ln 8. The current and the load are those of the StrongARM's sensing nodes in the latch study (s5 at typical, about 150 uA through each cross-coupled side and about 10 fF on each node while both fall together, read from the cross-coupled device's and the tail's drain currents and the nodes' slope in a scratch copy of the study's deck, 2026-12-25, between 14:58 and 15:04 UTC, not kept).

| Corner | tau, extracted | tau, schematic | latch study, whole latch (s5, 28 mV) |
| --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 19.0 ps (26.9 ps with a PCell island a unit) | 17.3 ps | 47.7 ps |
| ss, 1.08 V, 80 C | 20.6 ps (29.2 ps) | 18.6 ps | 57.8 ps |
| ff, 1.32 V, -20 C | 18.1 ps (25.6 ps) | 16.6 ps | 37.5 ps |

The figures in brackets and the schematic ones are from `signoff sim signoff/primitives.toml latch_pair_nmos --corner NAME`, with and without `--schematic`, 2026-12-25 15:04 UTC, and match the latch_pair_nmos_tau row of `signoff run signoff/primitives.toml` in `make test` of that tree (25.568 ps to 29.154 ps). The strip's figures are that row of the run of 19:53 UTC. The row is a stretch row at 40 ps, printed only; the delay rows belong to the latch and buffer cell. The study's figure is the whole latch's, fitted while both sensing nodes fall, so it is larger than the pair's own.

On the drawing with a PCell island a unit, extraction added about half again to the pair's time constant, most of it in the A and B tracks that ran the length of the row on both sides of it. On the strip it adds about a tenth (the latch_pair_nmos_tau row of `signoff run signoff/primitives.toml`, 2026-12-25 19:53 UTC: 18.095 ps to 20.553 ps).

At typical the schematic figure is held by tests/test_latch_pair_tau.py to C / gm from the operating point within 20 %: gm of one side (two units) is 1.104 mS from ngspice's operating point, and the node capacitance 18.2 fF from the imaginary part of the node admittance under a differential AC drive at 1 GHz, so C / gm is 16.5 ps against 17.3 ps from the transient.
