# Rings

TieRing is a ptap annulus tied to VSS: Activ under pSD, a row of contacts along its centre line on every side, and a Metal1 annulus over them. IsolationRing is an NWell annulus over an nBuLay annulus, 0.7 um wider than its ntap on each side, with the same contacts and Metal1 tied to VDD. An isolation ring goes outside a tie ring.

| Parameter | Meaning |
| --- | --- |
| inner | the box that the ring's Activ surrounds, um; each side at least 0.7 um for a tie ring (its pSD hole then keeps pSD.b and pSD.l) and 2.9 um for an isolation ring (its nBuLay hole then keeps NBL.b; under 1.4 um its own wells would close the hole) |
| width | Activ and Metal1 width, at least 0.6 um |
| pitch | contact pitch, at least 0.34 um (contact and space), and at least the least pitch that the ring's sides can be split by: the generator puts a contact in each corner and the fewest contacts along each side that leave no step over the pitch and no space under Cnt.b (0.18 um). A pitch under that is refused with the least one for the ring's sides (0.345 um for a 20 x 10 um hole, 0.435 um for the smallest tie ring) |
| net | VSS for a tie ring, VDD for an isolation ring |

hbt_pair_ringed holds the HbtPair of four units a side (ABBA/BAAB) with its own tie left out, a tie ring 1 um outside it and an isolation ring whose NWell starts 1 um outside the tie ring's pSD. Its ports are those of the HbtPair plus VDD, and VSS is the tie ring.

## Cells

| Cell | Size | Area | Rings check (worst contact gap) | Latchup check (worst N+ to tie) |
| --- | --- | --- | --- | --- |
| tie_ring | 21.4 x 11.4 um | 244.0 um2 | pass (495 nm) | no N+ in the p-well |
| isolation_ring | 22.6 x 12.6 um | 284.8 um2 | pass (495 nm) | no N+ in the p-well |
| hbt_pair_ringed | 38.2 x 22.72 um | 867.9 um2 | pass (500 nm, both rings) | 2.100 um |
| tie_ring_small | 2.1 x 2.1 um | 4.4 um2 | pass (435 nm) | no N+ in the p-well |
| isolation_ring_small | 5.5 x 5.5 um | 30.3 um2 | pass (500 nm) | no N+ in the p-well |
| isolation_ring_dense | 22.6 x 12.6 um | 284.8 um2 | pass (345 nm, pitch 0.345 um) | no N+ in the p-well |

The rings check proves, from the GDS alone, that each ring is one polygon with one hole on every continuous layer, that the hole encloses the guarded box, that contacts lie on every side at no more than the stated pitch, and that the ring's diffusion reaches the label of its stated net through the contacts and Metal1. The planted ring_cut fault (a 1 um gap in the NWell and nBuLay) fails it.

All six cells pass drc and pex, and hbt_pair_ringed passes lvs (8 devices, 7 ports). tie_ring_small and isolation_ring_small have the smallest holes that the constructors accept, and isolation_ring_dense the smallest pitch for its sides (design review, section Repairs, R13 to R15). signoff's LVS refuses a cell whose schematic holds no device, so the standalone rings have no LVS result. They stand as tool rows in the pending list, and the rings check stands in for them.

The figures come from `make` and `signoff run signoff/primitives.toml` in `make test` (2026-12-25, 14:10 UTC, the tree of issue 10). The contacts of every ring were redrawn then, and the first three cells kept their sizes.

## Random draws

| Draw | TieRing | IsolationRing | ResistorPair | HbtPair | Run |
| --- | --- | --- | --- | --- | --- |
| seed 20261226, before the mends (20 a class) | 9 clean | 12 clean | 4 clean | 18 clean | the draw that opened issue 10 |
| seed 20261226, the failed sets after the mends | 11 refused (inner) | 7 refused (inner), 1 clean | 16 clean | 2 refused (tie) | tests/test_cases.py; DRC and LVS of the clean ones, 2026-12-25 14:07 UTC |
| seed 20261228, after the mends (20 a class) | 20 clean | 20 clean | 20 clean | 20 clean | scripts/random_draw.py, own checks, then `signoff run --only drc` (rings) or `--only drc,lvs`, 2026-12-25 14:08 to 14:09 UTC |

Clean means that the cell passes the own checks and DRC, and LVS where it holds a device.

## Latchup check

The latchup check measures the kit's rule LU.b in our own code on every built cell: every point of an N+ area outside NWell must lie within 20 um of a p+ substrate tie. It derives N+ and ties as the kit's deck does, but measures the Euclidean distance of every point, while the kit's deck flags an N+ area only when no part of it comes within 20 um. The worst distances are in the tables above and in HbtPair and MosMirror (2.100 um for every HbtPair cell, 5.960 um for both mirrors).
