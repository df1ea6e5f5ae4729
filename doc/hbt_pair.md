# HbtPair

HbtPair is the comparator's input pair: N npn13G2 units a side (Nx = 1, le = 0.9 um), interdigitated in the stated pattern, with all emitters on one bar. Each unit is the kit's npn13G2 PCell. Neighbours sit 5.8 um apart so that they share the PCell's substrate ring, and a second row sits 6.21 um below the first.

| Port | Net |
| --- | --- |
| CA, CB | collectors of side A and side B (Metal3 bars) |
| BA, BB | bases of side A and side B (Metal3 bars) |
| E | shared emitter (Metal2 bar over a Metal1 bar) |
| VSS | substrate, through a ptap1 tie |

The pair always draws its own tie (tie = True). RingedHbtPair draws the pair without one, inside its tie ring, and HbtPair refuses tie = False, since a pair without a tie would state a VSS port that nothing draws (design review, section Repairs, R10).

Collectors and bases leave each unit on a Metal2 stub to the Metal3 bar of their side. The bars of each row run over the units themselves, collectors above the emitters and bases below. A two-row pair joins its rows on Metal4 straps outside the array, CA and BA on the left and CB, BB and E on the right. In a single row the CB bar stands 0.85 um above the CA bar, not 0.4 um, because no row lies above it. That took the coupling between the collectors in hbt_pair_n2 from 2.20 fF to 1.09 fF and its wiring from 15.15 fF to 14.16 fF, at the same area (`signoff run signoff/primitives.toml`, 2026-12-25 21:11 UTC). signoff/primitives.toml holds that wiring as the cell's goal. A two-row pair keeps 0.4 um, since its CB bar would otherwise come within 0.1 um of the base bar of the row above.

## Cells

| Cell | N | Pattern | Size | Area |
| --- | --- | --- | --- | --- |
| hbt_pair_n2 | 2 | ABBA | 26.28 x 7.11 um | 186.85 um2 |
| hbt_pair_n4 | 4 | ABBA/BAAB | 28.80 x 13.32 um | 383.62 um2 |

Both cells pass drc, lvs, pex, lef and rebuilt, and the centroid check reads back their rows with both side centroids coincident (offset 0.0 nm). Extraction keeps capacitance only (14.16 fF and 36.27 fF of wiring), because Magic writes no resistor on cells whose only devices are npn13G2.

## dVbe

The benches diode-connect each side and feed it 5 uA a unit. The mismatch model of npn13G2 draws a 10 % sigma on the area of each instance, so the sides' saturation currents differ and dVbe = VT ln(sum of B areas / sum of A areas). For 2N independent areas that gives sigma(dVbe) = VT x 0.1 x sqrt(2/N), which is the hand check of the figure. The model's emission coefficient of 1.018 puts the simulated value 1.8 % above it.

| Figure | hbt_pair_n2 | hbt_pair_n4 | Limit |
| --- | --- | --- | --- |
| dVbe sigma, 40 samples, typical, extracted | 2.588 mV | 1.783 mV | |
| VT x 0.1 x sqrt(2/N) at 27 C | 2.586 mV | 1.829 mV | |
| ratio | 1.001 | 0.975 | 0.75 to 1.25 |
| systematic dVbe, worst of three corners, extracted | 5.9e-11 mV | -9.2e-11 mV | +-0.1 mV |

All figures come from `signoff run signoff/primitives.toml` in the CI run of commit 85e3acf on 2026-12-25 (SIGNOFF PASS). The systematic figure is numerical noise, because the extracted netlist carries no wire resistance and the kit model has no gradient term. A 300-sample schematic run (`signoff sim signoff/primitives.toml hbt_dvbe_n2 --schematic --samples 300`, 2026-12-25) gave 2.583 mV for N = 2 and 1.847 mV for N = 4.

Note that a 40-sample sigma has a relative standard error of about 11 %, so a correct pair falls outside the 25 % window in roughly 2 % to 3 % of seed sets. The seeds are fixed, and ngspice draws them in netlist order, so reordering the devices of a netlist draws different samples.

## Emitter bar

The systematic rows can't see the emitter bar, so its effect is computed by hand. The bar is Metal2 at 88 mohm/sq (the kit's extraction value, 103 mohm/sq at its high corner), 1.555 um tall, so one 5.8 um pitch is 3.73 squares and 0.328 ohm. The Metal1 bar under it lowers this further and is ignored here.

The E label, where the bench feeds the emitter current, is at the left end. With 5 uA a unit in ABBA, the emitter potentials of the four units are 0, 15, 25 and 30 uA x 0.328 ohm. Side A averages 15 and side B 20, so dVbe = -5 uA x 0.328 ohm = -1.64 uV (-1.92 uV at 103 mohm/sq), which is 1.6 % to 1.9 % of the 0.1 mV limit. A scratch ngspice run with the kit model and three 0.328 ohm bar segments gave -1.641 uV. In ABBA/BAAB the two rows give -5 and +5 uA x R and cancel to first order.

The scores of the random draws of HbtPair sets, before and after the mends of issue 10, are in Rings, section Random draws.
