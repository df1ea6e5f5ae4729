# DiffRoute

DiffRoute carries a differential pair of nets between two blocks that sit on one vertical axis. The P half is given as its Manhattan points on the 5 nm grid, from its start to its end, right of the axis. The N half is the P half's mirror image about the axis, so the two halves have the same length, bends and neighbours by construction. Both halves are paths of one width with flush ends on one metal layer (Metal3 by default), and a shield line on the same layer runs beside each side of every segment at the stated gap. The shields end in vias to a strap one layer up, at the start or the end, which carries the VSS label.

| Port | Net |
| --- | --- |
| P | the P half, labelled at its start; its LEF pin is the whole half, so both ends are pins |
| N | the N half, the same |
| VSS | the shields and their strap |

A half has one port rather than one at each end, because signoff's extraction refuses a cell with two ports on one net.

The constructor refuses a P half that touches or crosses the axis or whose shield comes within 0.105 um of it (so that the two halves' shields keep the 0.21 um space), a diagonal segment, a point off the grid, a point where the path runs straight on or turns back, a width under the layer's minimum or not on a 10 nm step, a gap under the minimum space (0.24 um beside a route wider than 0.39 um), a shield under 0.3 um (a via and its enclosure), two segments that run side by side closer than their shields need, and a straight route too short for the metal's least area (0.144 um2) under the route and under each shield or for a shield via's landing (0.72 um at the least width, gap and shield on Metal2).

## Cells

| Cell | P half | Length a half | Wiring capacitance a half (to VSS and substrate) | Size |
| --- | --- | --- | --- | --- |
| diff_route_straight | (2, 0) to (2, 20) um on Metal3 | 20.000 um | 6.01 fF | 5.8 x 20 um |
| diff_route_bent | (2, 0), (2, 8), (6, 8), (6, 20) um on Metal3, two bends | 24.000 um | 7.06 fF | 13.8 x 20 um |
| diff_route_loaded | two bends on Metal4, from resistor_pair_load's TA and TB to mos_pair_latch's GA and GB | 17.200 um | P 11.07 fF, N 9.48 fF | 14.07 x 43.68 um |

In diff_route_loaded the route starts 1.5 um above the resistor pair and ends 1.5 um below the MOS pair, which is mirrored about x so that its gate tracks face the route. Short stubs below the route take each half to its load: a start over its track drops onto it on Metal3, the other crosses on Metal2 above the pair's tracks, and at the end each half goes down to Metal2 and across to a tap that rises to its gate track, 0.8 um from the axis, or at the middle of a gate track too short to reach there (GB's on the compact pair, where the tap lands on the pair's own stub). The shields' strap is on Metal5 at the end and drops onto the MOS pair's VSS track through a Via4, a Metal4 pad and a Via3. The stubs are not mirror images, because the loads' terminals are not (TA and TB both lie left of the resistor pair's centre), and they give P 1.6 fF more wiring capacitance than N. The route itself adds the same to both halves.

Lengths are from the routes check in `make test` (2026-12-25, 15:16 UTC), and they equal the hand sums of the drawn segments (20, 8 + 4 + 12 and 8 + 1.2 + 8 um). Capacitances are the sums of the extracted capacitors on each half's net in the netlists that `signoff run --only drc,lvs,pex` wrote for the three cells with "rc" (2026-12-25, between 15:00 and 15:08 UTC, on the drawing of this commit). All three cells pass drc and pex, diff_route_loaded passes lvs (18 devices: 12 MOS fingers and 6 rppd segments), and signoff's LVS refuses the two bare routes, which hold no device. They are tool rows in the pending list, and the routes check stands in for them.

## Random draws

scripts/random_draw.py drew 20 accepted DiffRoute sets a seed (up to six segments, Metal2 to Metal4, widths of 0.2 um to 0.8 um, gaps and shields at random), built them and ran the own checks, DRC and PEX on them (2026-12-25, 15:16 to 15:19 UTC).

| Seed | Clean | Failed, now refused |
| --- | --- | --- |
| 20261229 | 19 | draw_route_05: a first segment of 1.185 um, shorter than the shield band's reach, let the band round the bend wrap past the flush start, and its cut left Metal4 slivers (M4.a, V4.c1) |
| 20261230 | 19 | draw_route_14: a 0.21 um gap beside a 0.55 um shield, which the kit wants 0.24 um from a line wider than 0.39 um (M2.e); the wide-metal script failed it too |
| 20261231 | 20 | |

Both sets are kept in tests/cases/draw and are now refused by the constructor, naming points and gap.

## Routes check

The routes check (gilvar/checks/routes.py) reads each half from the GDS as the shape of the route layer under its label, requires it to be a path of the stated width with two flush ends, and measures its centre-line length twice: as half its perimeter less its width, and, with gdstk, as its area over its width. The two readings must agree within one grid step, the two halves' lengths must differ by one grid step at most, shield metal of the shield net must lie beside every side at the stated gap (within one database unit) along the whole half up to the line of each flush end, and no half may reach the shield net or the other half. It runs in `make` on every cell with a DiffRoute, and its tests cover a 5 nm difference (passes), a 10 nm jog (fails), either half longer, a missing shield stretch, a shield that stops 450 nm or 5 nm short of an end, a short and missing or garbled files.

## Wide-metal spaces

gilvar/checks/wide_metal.py measures the spaces beside wide lines that the product brief names, on every built cell in `make`. The worst spaces over all built cells, read with gilvar.checks.wide_metal.check on build/gds after `make` (2026-12-25, about 15:05 UTC):

| Rule | Limit | Worst space | Cell |
| --- | --- | --- | --- |
| Metal1 beside lines over 0.3 um | 0.22 um | 0.235 um | hbt_pair_n2 |
| Metal2 beside lines over 0.39 um | 0.24 um | 0.300 um | diff_route_loaded |
| Metal3 beside lines over 0.39 um | 0.24 um | 0.300 um | diff_route_bent |
| Metal4 beside lines over 0.39 um | 0.24 um | 0.300 um | diff_route_loaded |
| Metal5 beside lines over 0.39 um | 0.24 um | no wide line with a neighbour within 0.48 um | |
| Metal1 to Metal5 beside lines and runs over 10 um | 0.6 um | no such line | |
| TopMetal2 beside lines over 5 um, run over 50 um | 5 um | no TopMetal2 | |
