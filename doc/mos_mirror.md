# MosMirror

MosMirror is a common-centroid block of sg13_lv_nmos (or sg13_lv_pmos) units, one row per slash of its pattern: reference units (R) on IREF, output units (O) on IOUT and dummies (D) at both ends of every row with every terminal on the supply (VSS, or VDD for PMOS). All gates share the GATE port, so the level above either ties GATE to IREF (a plain diode-connected mirror) or drives it from a servo that holds the reference drain at the output's Vds (change C1 in Changes to the plan).

| Port | Net |
| --- | --- |
| IREF | reference drains |
| GATE | all gates |
| IOUT | output drains |
| VSS (VDD for PMOS) | sources, bulk and dummies, with a ptap (ntap) strip under every row |

Each row is one strip of diffusion on which the units abut and share their source columns on the supply (MosPair note, section Drawing). Every supply column and the dummies' gates drop onto the tie strip under the row on Metal1, and IREF, IOUT and GATE run on Metal3 tracks over the row and above the gates. A gate pad is at least 300 x 300 nm (the Metal1 minimum area), and a bar longer than 1 um is contacted over its middle 1 um alone. Rows are stacked downwards at one pitch, that of the row pair that needs most room for its tracks. A PMOS block sits in one NWell.

## Cells

| Cell | Unit (W / L, fingers) | Pattern | Ratio | Size | Area |
| --- | --- | --- | --- | --- | --- |
| mos_mirror_tail | 10 / 2 um, 2 | DOOROOOOROOD | 1:4 | 58.58 x 6.905 um | 404.5 um2 |
| mos_mirror_unit | 10 / 2 um, 2 | DROORD | 1:1 | 30.02 x 6.905 um | 207.3 um2 |
| mos_mirror_pmos | 4 / 1 um, 2, PMOS | DROD/DORD | 1:1 | 13.24 x 9.76 um | 129.2 um2 |
| mos_mirror_centre | 2 / 0.2 um, 1 | DOROD | 1:2 | 5.38 x 3.905 um | 21.0 um2 |
| mos_mirror_narrow | 0.68 / 0.395 um, 4, PMOS | DROORD | 1:1 | 22.24 x 3.08 um | 68.5 um2 |
| mos_mirror_short | 1 / 0.13 um, 1 | DROORD | 1:1 | 5.54 x 2.905 um | 16.1 um2 |
| mos_mirror_rows | 2 / 1 um, 2 | DOOD/DROD/DORD/DOOD | 1:3 | 12.87 x 13.915 um | 179.1 um2 |

The last four cells hold the drawing faults that random draws found (design review, section Repairs, R5 to R8): a row whose centre is a unit's gate, 0.17 um PMOS fingers, one 0.13 um finger, and rows that carry one or both sides. They have no bench. Sizes are from `make` and areas from `signoff run signoff/primitives.toml` (2026-12-25 19:53 UTC). The drawing with a PCell island a unit gave 780.5 um2 for mos_mirror_tail and 397.6 um2 for mos_mirror_unit.

## Goals

mos_mirror_tail misses both goals that signoff/primitives.toml sets at 40 % of its figures with a PCell island a unit, and stands as two pending rows. The preamplifier no longer uses it: under change C5 its tail is a MosRow of 5 / 1 um units (Preamplifier note), and mos_mirror_tail stays as a library cell with its benches. Each step of the redraw was measured with `signoff run --only drc,lvs,pex` on a scratch build (2026-12-25, 19:30 to 19:45 UTC):

| Drawing | Area | Wiring | GATE |
| --- | --- | --- | --- |
| one PCell island a unit, tracks beside the row | 780.5 um2 | 67.9 fF | 47.7 fF |
| one strip, tracks over the row | 426.2 um2 | 56.4 fF | 38.8 fF |
| the same with local straps and short track ends | 425.4 um2 | 55.2 fF | 39.1 fF |
| the bar contacted over its middle 3 um | 425.4 um2 | 52.1 fF | 35.9 fF |
| supply columns and dummy gates on the tie | 407.9 um2 | 50.0 fF | 35.2 fF |
| one tie stub a row | 407.9 um2 | 43.9 fF | 34.9 fF |
| as drawn now (short tie end, the bar contacted over its middle 1 um, tracks landed on) | 404.5 um2 | 43.7 fF | 34.8 fF |

Both goals are out of reach at this sizing. The twelve units of 10 / 2 um on one shared strip take 57.4 x 5 um of Activ, 287 um2, so the 312.2 um2 goal leaves 25 um2 for the gate bar, the tie strip that LU.b needs and the tracks. Folding the row does not help, since the units' own area stays. Of the 43.7 fF, 34.8 fF is on GATE, and it follows the gate area rather than the wiring: mos_mirror_unit (six such units, 120 um2 of gate) carries 14.7 fF on GATE, 0.12 fF a um2 against 0.15 fF here, and shortening the gate's Metal1 pad from the whole bar to its middle took only 4 fF off it. The tail is redrawn folded at a new sizing with the preamplifier.

## Random draws

scripts/random_draw.py draws parameter sets that the constructor accepts and writes them as cases, for a score. The sets of the draws that failed are kept in tests/cases/draw, each with its seed and cause, and tests/test_cases.py builds each and runs the own checks on it.

| Draw | Sets | Clean in own checks, DRC and LVS | Run |
| --- | --- | --- | --- |
| seed 20261226, before the mends | 20 | 11 | the draw that opened issue 9 |
| seed 20261226, the nine failed sets, after the mends | 9 | 9 | `signoff run --only drc,lvs` on build/cases, 2026-12-25 13:53 UTC |
| seed 20261227, after the mends | 20 | 20 (before the pad fix of R9, 4 did not build) | the same, 2026-12-25, ending 14:00 UTC |
| seed 20261232, on the strips | 10 | 10 | the same, 2026-12-25 19:54 UTC; kept as tests/cases/draw/compact_mos_* |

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
