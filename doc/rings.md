# Rings

TieRing is a ptap annulus tied to VSS: Activ under pSD, a row of contacts along its centre line on every side, and a Metal1 annulus over them. IsolationRing is an NWell annulus over an nBuLay annulus, 0.7 um wider than its ntap on each side, with the same contacts and Metal1 tied to VDD. An isolation ring goes outside a tie ring.

| Parameter | Meaning |
| --- | --- |
| inner | the box that the ring's Activ surrounds, um |
| width | Activ and Metal1 width, at least 0.6 um |
| pitch | contact pitch, at least 0.34 um (contact and space); the generator puts a contact in each corner and never leaves more than the pitch between two |
| net | VSS for a tie ring, VDD for an isolation ring |

hbt_pair_ringed holds the HbtPair of four units a side (ABBA/BAAB) with its own tie left out, a tie ring 1 um outside it and an isolation ring whose NWell starts 1 um outside the tie ring's pSD. Its ports are those of the HbtPair plus VDD, and VSS is the tie ring.

## Cells

| Cell | Size | Area | Rings check (worst contact gap) | Latchup check (worst N+ to tie) |
| --- | --- | --- | --- | --- |
| tie_ring | 21.4 x 11.4 um | 244.0 um2 | pass (495 nm) | no N+ in the p-well |
| isolation_ring | 22.6 x 12.6 um | 284.8 um2 | pass (495 nm) | no N+ in the p-well |
| hbt_pair_ringed | 38.2 x 22.72 um | 867.9 um2 | pass (495 nm, both rings) | 2.100 um |

The rings check proves, from the GDS alone, that each ring is one polygon with one hole on every continuous layer, that the hole encloses the guarded box, that contacts lie on every side at no more than the stated pitch, and that the ring's diffusion reaches the label of its stated net through the contacts and Metal1. The planted ring_cut fault (a 1 um gap in the NWell and nBuLay) fails it.

All three cells pass drc and pex, and hbt_pair_ringed passes lvs (8 devices, 7 ports). signoff's LVS refuses a cell whose schematic holds no device, so the standalone rings have no LVS result. They stand as tool rows in the pending list, and the rings check stands in for them.

The figures come from `make` and `signoff run signoff/primitives.toml` in the CI run of commit 03f846b (2026-12-25, under `taskset -c 0,1`).

## Latchup check

The latchup check measures the kit's rule LU.b in our own code on every built cell: every point of an N+ area outside NWell must lie within 20 um of a p+ substrate tie. It derives N+ and ties as the kit's deck does, but measures the Euclidean distance of every point, while the kit's deck flags an N+ area only when no part of it comes within 20 um. The worst distances are in the tables above and in HbtPair and MosMirror (2.100 um for every HbtPair cell, 5.960 um for both mirrors).
