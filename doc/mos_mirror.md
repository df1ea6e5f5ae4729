# MosMirror

MosMirror is a common-centroid block of sg13_lv_nmos (or sg13_lv_pmos) units, one row per slash of its pattern: reference units (R) on IREF, output units (O) on IOUT and dummies (D) at both ends of every row with every terminal on the supply (VSS, or VDD for PMOS). All gates share the GATE port, so the level above either ties GATE to IREF (a plain diode-connected mirror) or drives it from a servo that holds the reference drain at the output's Vds (change C1 in Changes to the plan).

| Port | Net |
| --- | --- |
| IREF | reference drains |
| GATE | all gates |
| IOUT | output drains |
| VSS (VDD for PMOS) | sources, bulk and dummies, with a ptap (ntap) strip under every row |

Each unit is the kit's nmos or pmos PCell. A poly bar with a contact over every finger joins the gates above the Activ, and every source and drain column lands on a Metal1 pad below it. Metal2 stubs take each terminal to a Metal3 track of its net, gates above the row and sources and drains below, and a net with more than one track is joined by a Metal4 strap at the left end. Rows are stacked downwards with room for their tracks, and a PMOS block sits in one NWell.

## Cells

| Cell | Unit (W / L, fingers) | Pattern | Ratio | Size | Area |
| --- | --- | --- | --- | --- | --- |
| mos_mirror_tail | 10 / 2 um, 2 | DOOROOOOROOD | 1:4 | 71.12 x 10.89 um | 774.5 um2 |
| mos_mirror_unit | 10 / 2 um, 2 | DROORD | 1:1 | 35.96 x 10.89 um | 391.6 um2 |
| mos_mirror_pmos | 4 / 1 um, 2, PMOS | DROD/DORD | 1:1 | 18.64 x 16.98 um | 316.5 um2 |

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

All figures are from `signoff run signoff/primitives.toml` in the CI run of commit 03f846b (2026-12-25, under `taskset -c 0,1`), on the extracted netlists with wire resistance. Both cells pass drc, lvs, pex, lef and rebuilt, and the centroid check reads back their rows with R and O centroids coincident (0.0 nm). The latchup check puts every N+ area within 5.96 um of the tie strip.
