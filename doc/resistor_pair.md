# ResistorPair

ResistorPair is a row of rppd segments: each side is a chain of its segments in series from TA to BA (side A) and from TB to BB (side B), interleaved in the stated pattern, with dummies at both ends whose heads sit on a named net. The chains are linked alternately below and above the row, so both ends of a side come out on top.

| Port | Net |
| --- | --- |
| TA, BA | ends of side A |
| TB, BB | ends of side B |
| VSS | the ptap strip under the row (the substrate) |
| dummy net (VDD in both cells) | both heads of every dummy |

Each head leaves on a Metal1 stub as wide as the pitch allows, straight to a Metal2 track of its net, with a row of vias at the track. The first layout ran Metal2 stubs with one via at each end to Metal3 tracks, and the vias and contacts then added 4 % to the short segments of resistor_pair_wide (next table).

## Cells

| Cell | Segment (w x l) | Segments a side | Pattern | Size | Area |
| --- | --- | --- | --- | --- | --- |
| resistor_pair_load | 0.5 x 8.1 um | 2 | ABBA | 10.08 x 16.39 um | 165.2 um2 |
| resistor_pair_wide | 1.0 x 4.0 um | 4 | ABBAABBA | 21.08 x 15.09 um | 318.1 um2 |
| resistor_pair_vss | 0.505 x 2.0 um | 2 | ABBA, VSS dummies | 10.105 x 10.29 um | 104.0 um2 |

The tie strip runs 1.4 um beyond the row's left end. Where the dummies sit on VSS, a Metal1 riser from the strip meets the VSS track below the row there, 0.9 um outside the row, where no head stub runs. Any width on the 5 nm grid is drawn: for a width that is an odd multiple of 5 nm the stubs are centred 2.5 nm left of the heads' centres, on the grid. resistor_pair_vss holds both cases (design review, section Repairs, R11 and R12) and has no bench. Sizes are from `make` and areas from `make test` (2026-12-25, 14:10 UTC, the tree of issue 10).

## Resistance

The hand value of a side is its segments times (rsh x l / (w + 12 nm) x (1 + 170e-6 dT + 0.4e-6 dT^2) + 2 x 35e-6 ohm m / w x (1 - 950e-6 dT)), with the corner's sheet resistance. The kit's PCell and its resistor model each add 6 nm to w, and the heads carry their own temperature coefficient. The bench computes the same value from the corner's rsh_rppd and prints the worse side's deviation, and a test holds that value to a separate calculation.

| Corner | load, side A | load, hand | load, worse side | wide, side A | wide, hand | wide, worse side |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 8551 ohm | 8507 ohm | +0.52 % | 4424 ohm | 4391 ohm | +0.76 % |
| slow_hot | 9453 ohm | 9407 ohm | +0.49 % | 4868 ohm | 4833 ohm | +0.72 % |
| fast_cold | 7686 ohm | 7644 ohm | +0.56 % | 3997 ohm | 3966 ohm | +0.80 % |
| res_low_hot | 7791 ohm | 7745 ohm | +0.59 % | 4038 ohm | 4003 ohm | +0.88 % |

The limit is 2 %. What is left is the contact and via resistance, which the hand value leaves out.

| Layout of resistor_pair_wide | Worst deviation | Run |
| --- | --- | --- |
| Metal2 stubs, one Via1 and one Via2 a head | +4.03 % (res_low_hot) | `signoff run signoff/primitives.toml` on that layout before it was committed, ended 2026-12-25 10:24 UTC |
| Metal2 stubs, two vias a head | +2.11 % (res_low_hot) | `signoff run signoff/primitives.toml --only drc,lvs,spec` on that layout before it was committed, 2026-12-25, the next run after 10:24 UTC |
| Metal1 stubs, three Via1 a track | +0.88 % (res_low_hot) | CI run of commit 03f846b |

## Matching

| Figure | resistor_pair_load | resistor_pair_wide | Limit |
| --- | --- | --- | --- |
| R_A / R_B sigma, 40 samples, typical | 0.990 % | 0.626 % | |
| hand value | 0.991 % | 0.616 % | within 25 % |

The kit draws each segment's sheet, width and length mismatch separately, which gives 0.991 % for a 0.5 x 8.1 um segment and 0.871 % for a 1.0 x 4.0 um one once the heads are counted. A side of n segments has 1/sqrt(n) of that, and the ratio of two sides sqrt(2) times the side's. Note that the kit's mismatch draws have a mean of one sigma rather than zero, so the mean resistance of a sample set sits 0.2 % to 0.5 % above the nominal, while the sigma is unaffected.

All figures without a run of their own are from `signoff run signoff/primitives.toml` in the CI run of commit 03f846b (2026-12-25, under `taskset -c 0,1`), on the extracted netlists with wire resistance. With the longer tie strip (issue 10), `make test` (2026-12-25, 14:10 UTC) gave the same worst deviations (+0.59 % and +0.88 %, res_low_hot) and sigmas of 0.990 % and 0.514 %; the wide pair's sigma moved with the extracted netlist, which redraws the 40 samples, and stays inside its window (0.462 % to 0.770 %). Both cells pass drc, lvs, pex, lef and rebuilt, the centroid check reads back DABBAD and DABBAABBAD with coincident centroids, and the planted shorted_load fault (a Metal1 strap over the first A segment) is caught by lvs.

The scores of the random draws of ResistorPair sets, before and after the mends of issue 10, are in Rings, section Random draws.
