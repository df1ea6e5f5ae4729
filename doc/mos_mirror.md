# MosMirror

MosMirror is a common-centroid block of sg13_lv_nmos (or sg13_lv_pmos) units, one row per slash of its pattern: reference units (R) on IREF, output units (O) on IOUT and dummies (D) at both ends of every row with every terminal on the supply (VSS, or VDD for PMOS). All gates share the GATE port, so the level above either ties GATE to IREF (a plain diode-connected mirror) or drives it from a servo that holds the reference drain at the output's Vds (change C1 in Changes to the plan).

| Port | Net |
| --- | --- |
| IREF | reference drains |
| GATE | all gates |
| IOUT | output drains |
| VSS (VDD for PMOS) | sources, bulk and dummies, with a ptap (ntap) strip under every row |

Each unit is the kit's nmos or pmos PCell. A poly bar with a contact over every finger joins the gates above the Activ, and every source and drain column lands on a Metal1 pad below it. Under 0.3 um a finger's contacts sit in diffusion wider than its channel, so the bar reaches down to the fingers' own ends, and a gate pad is at least 350 nm wide (the Metal1 minimum area). Metal2 stubs take each terminal to a Metal3 track of its net, gates above the row and sources and drains below, and a net with more than one track is joined by a Metal4 strap at the left end. The tie strip under each row runs 0.8 um beyond both ends of the row, and its two stubs sit there, where no unit's stub runs. Rows are stacked downwards at one pitch, that of the row pair that needs most room for its tracks, so the drawn centroids are the pattern's. A PMOS block sits in one NWell.

## Cells

| Cell | Unit (W / L, fingers) | Pattern | Ratio | Size | Area |
| --- | --- | --- | --- | --- | --- |
| mos_mirror_tail | 10 / 2 um, 2 | DOOROOOOROOD | 1:4 | 71.67 x 10.89 um | 780.5 um2 |
| mos_mirror_unit | 10 / 2 um, 2 | DROORD | 1:1 | 36.51 x 10.89 um | 397.6 um2 |
| mos_mirror_pmos | 4 / 1 um, 2, PMOS | DROD/DORD | 1:1 | 19.44 x 16.98 um | 330.1 um2 |
| mos_mirror_centre | 2 / 0.2 um, 1 | DOROD | 1:2 | 9.75 x 7.89 um | 76.9 um2 |
| mos_mirror_narrow | 0.68 / 0.395 um, 4, PMOS | DROORD | 1:1 | 28.24 x 6.49 um | 183.3 um2 |
| mos_mirror_short | 1 / 0.13 um, 1 | DROORD | 1:1 | 11.01 x 6.89 um | 75.9 um2 |
| mos_mirror_rows | 2 / 1 um, 2 | DOOD/DROD/DORD/DOOD | 1:3 | 19.19 x 28.66 um | 550.0 um2 |

The last four cells hold the drawing faults that random draws found (design review, section Repairs, R5 to R8): a row whose centre is a unit's gate, 0.17 um PMOS fingers, one 0.13 um finger, and rows that carry one or both sides. They have no bench. Sizes are from `make` and areas from `signoff run signoff/primitives.toml` in `make test` (2026-12-25, 14:01 UTC, the tree of issue 9).

## Random draws

scripts/random_draw.py draws parameter sets that the constructor accepts and writes them as cases, for a score. The sets of the draws that failed are kept in tests/cases/draw, each with its seed and cause, and tests/test_cases.py builds each and runs the own checks on it.

| Draw | Sets | Clean in own checks, DRC and LVS | Run |
| --- | --- | --- | --- |
| seed 20261226, before the mends | 20 | 11 | the draw that opened issue 9 |
| seed 20261226, the nine failed sets, after the mends | 9 | 9 | `signoff run --only drc,lvs` on build/cases, 2026-12-25 13:53 UTC |
| seed 20261227, after the mends | 20 | 20 (before the pad fix of R9, 4 did not build) | the same, 2026-12-25, ending 14:00 UTC |

The extraction of draw_mos_11 (200 PMOS fingers of 0.25 x 7.345 um, 5844 resistors) takes 41 s with "rc". Before the mend its open gates ran past signoff's 60-minute time-out. The other eight failed sets extract in 1.3 s to 6.7 s each, draw_mos_19 with 918 fingers and 5088 resistors in 6.7 s, so the time follows the long poly of draw_mos_11 more than the finger count (`signoff run --only pex`, one cell a run, 2026-12-25 13:53 to 13:55 UTC).

The NMOS unit runs at 5 uA (gm/ID of 15 to 22 /V), so it stays in weak to moderate inversion and saturates well below 0.16 V. The PMOS mirror shows the engine's wells and stacked rows, and its bench holds the ratio at a Vsd of 0.16 V and 0.3 V in the same way (within 0.01 % at every corner).

## Ratio

The bench holds the reference drain and the output at the same Vds, sweeps GATE until the reference sinks 10 uA and prints IOUT / IREF against the design ratio. The sweep stands in for the servo of the comparator's bias.

| Corner | Gate | tail, 0.16 V | tail, 0.3 V | unit, 0.16 V | unit, 0.3 V |
| --- | --- | --- | --- | --- | --- |
| typical | 0.275 V | +0.007 % | +0.009 % | -0.013 % | -0.013 % |
| slow_hot | 0.285 V | +0.003 % | +0.007 % | -0.011 % | -0.011 % |
| fast_cold | 0.261 V | +0.010 % | +0.012 % | -0.016 % | -0.016 % |
| res_low_hot | 0.285 V | +0.003 % | +0.007 % | -0.011 % | -0.011 % |

The limit is 3 %. A diode-connected mirror of the same unit misses it by far (-7.5 % at 0.16 V at slow_hot, +2.9 % at 0.3 V at fast_cold, schematic study benches/studies/mirror_diode.sp, 2026-12-25 11:16 UTC), because the output current still rises by 0.35 % to 0.65 % per 100 mV of Vds, and Changes to the plan gives the study.

| Figure | mos_mirror_tail | mos_mirror_unit | Limit |
| --- | --- | --- | --- |
| ratio sigma, 40 samples, typical, 0.16 V | 1.244 % | 1.528 % | |
| hand value | 1.285 % | 1.626 % | within 25 % |

The hand value takes the kit's mismatch of one unit (3.9 mV um / sqrt(W L) on Vth times gm/ID = 18.6 /V, with the mobility, width and length terms) as 1.626 %, and scales it by sqrt(1/2 + 1/8) for two reference and eight output units, or sqrt(1/2 + 1/2) for the 1:1 mirror.

The figures of the two tables above are from `signoff run signoff/primitives.toml` in the CI run of commit 03f846b (2026-12-25, under `taskset -c 0,1`), on the extracted netlists with wire resistance. After the tie strips and row pitch changed (issue 9), `make test` (2026-12-25, 14:01 UTC) gave the same worst values to the printed digits: tail +0.012 % at fast_cold and 0.3 V, unit -0.016 %, sigmas 1.244 % and 1.528 %. Both cells pass drc, lvs, pex, lef and rebuilt, and the centroid check reads back their rows with R and O centroids coincident (0.0 nm). The latchup check puts every N+ area within 5.96 um of the tie strip.
