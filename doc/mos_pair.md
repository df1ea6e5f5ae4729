# MosPair, LatchPair and MosRow

The three primitives carry the latch of the latch and buffer study's choice (the StrongARM, sizing s5) and the plain devices around it. All three are drawn by the MOS engine that draws MosMirror: kit nmos or pmos PCells in rows, a poly bar and pad over each unit's fingers, Metal2 stubs to Metal3 tracks of each net (gates above the row, sources and drains below), a Metal4 strap at the left end for a net with more than one track, and a tie strip under every row. PMOS rows sit in one NWell.

| Primitive | Units | Ports |
| --- | --- | --- |
| MosPair | A units (drain DA, gate GA) and B units (drain DB, gate GB) on a common source S, dummies with every terminal on the bulk | DA DB GA GB S and the bulk |
| LatchPair | A units (drain A, gate B, source SA) and B units (drain B, gate A, source SB), dummies on the bulk | A B SA SB and the bulk, or A B and the bulk with sources = "bulk" |
| MosRow | named devices side by side, each at its own W, L and fingers, with a dummy the size of its neighbour at each end | every net of its devices, then the bulk |

MosPair and LatchPair take their pattern as a literal string, one row per slash, with an even number of units a side and the same number of dummies at each end of every row, and refuse a pattern whose sides do not share a centroid. A LatchPair's A and B tracks run the length of the row, and its A and B units sit at both ends, so each output can be taken from either side of the pair's axis.

The centroid check reads the rows of both pairs from the GDS. For LatchPair it is also told the net that each side's gates must reach (B for side A, A for side B), and it names a unit whose gate reaches another net.

## Cells

| Cell | Devices | Pattern | Size | Area |
| --- | --- | --- | --- | --- |
| mos_pair_latch | sg13_lv_nmos, 2 um (2 fingers) x 0.13 um, 2 units a side, 4 um a side | DABBAD | 14.07 x 8.29 um | 116.6 um2 |
| latch_pair_nmos | sg13_lv_nmos, 1.5 um x 0.13 um, 2 units a side, 3 um a side, sources SA and SB | DABBAD | 12.61 x 9.49 um | 119.7 um2 |
| latch_pair_pmos | sg13_lv_pmos, 0.15 um x 0.13 um, 2 units a side, sources on VDD | DABBAD | 13.22 x 7.19 um | 95.1 um2 |
| mos_row_tail | sg13_lv_nmos tail 14 um (7 fingers), buffer tail 1 um, reset pair 0.3 um each | | 17.13 x 10.69 um | 183.1 um2 |

The input pair is 0.52 um2 a side (W L), at the size that change C2's settling figure asks. Sizes are from `make` and areas from the signoff run named below.

A random draw of 20 accepted MosPair sets and 20 LatchPair sets (seed 20261229, units 2 to 16 a side, one to four rows, 0 to 4 dummies, NMOS and PMOS, fingers of 0.15 um to 5 um) built clean in the own checks, DRC and LVS, all 40 (scripts/random_draw.py, then `signoff run --only drc,lvs`, 2026-12-25 15:17 UTC).

## Regeneration time constant

benches/latch_pair_nmos.sp feeds the pair's joined sources with 300 uA and each output with 150 uA from an ideal source, loads each output with 6 fF, and releases the outputs 1 mV apart. The time constant is the time from 2 mV to 16 mV of output difference divided by ln 8. The current and the load are those of the StrongARM's sensing nodes in the latch study (s5 at typical, about 150 uA through each cross-coupled side and about 10 fF on each node while both fall together, read from the cross-coupled device's and the tail's drain currents and the nodes' slope in a scratch copy of the study's deck, 2026-12-25, between 14:58 and 15:04 UTC, not kept).

| Corner | tau, extracted | tau, schematic | latch study, whole latch (s5, 28 mV) |
| --- | --- | --- | --- |
| tt, 1.2 V, 27 C | 26.9 ps | 17.3 ps | 47.7 ps |
| ss, 1.08 V, 80 C | 29.2 ps | 18.6 ps | 57.8 ps |
| ff, 1.32 V, -20 C | 25.6 ps | 16.6 ps | 37.5 ps |

Extracted and schematic figures are from `signoff sim signoff/primitives.toml latch_pair_nmos --corner NAME`, with and without `--schematic`, 2026-12-25 15:04 UTC, and the extracted ones are the latch_pair_nmos_tau row of `signoff run signoff/primitives.toml` in `make test` of the same tree (25.568 ps to 29.154 ps). The row is a stretch row at 40 ps, printed only; the delay rows belong to the latch and buffer cell. The study's figure is the whole latch's, fitted while both sensing nodes fall, so it is larger than the pair's own.

Extraction adds about half again to the pair's time constant. Most of it is the wiring of the A and B tracks, which run the length of the row on both sides of it so that each output can leave on either side of the axis.

At typical the schematic figure is held by tests/test_latch_pair_tau.py to C / gm from the operating point within 20 %: gm of one side (two units) is 1.104 mS from ngspice's operating point, and the node capacitance 18.2 fF from the imaginary part of the node admittance under a differential AC drive at 1 GHz, so C / gm is 16.5 ps against 17.3 ps from the transient.
