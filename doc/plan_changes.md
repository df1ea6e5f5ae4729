# Changes to the plan

This note records where the block departs from the Gilvar architecture. Each change went through a design review before it was built, and the review's findings are in the Design review table.

## C1. The tail mirror's reference drain is servoed to the tail's Vds (withdrawn by C2)

The architecture sizes the preamplifier's tail as a 1:4 sg13_lv_nmos mirror from IBIAS = 10 uA, which must hold its ratio within 3 % at an output Vds of 0.16 V and of 0.3 V at every locked corner (Gilvar architecture, section Headroom, and design review finding DR2). It names two ways: a long, low-overdrive mirror, or a reference whose drain is held at the tail's Vds.

A plain diode-connected mirror can't do it. The reference drain sits at its own Vgs (0.26 V to 0.28 V), and the output current of sg13_lv_nmos still rises by 0.35 % to 0.65 % per 100 mV of Vds at L = 2 um to 16 um, so the ratio moves by 9 % between 0.16 V and 0.3 V.

| Unit (W / L, ng) | Reference | Worst error at 0.16 V | at 0.3 V | Run |
| --- | --- | --- | --- | --- |
| 10 / 2 um, 2 | diode-connected | -7.52 % (slow_hot) | +2.92 % (fast_cold) | benches/studies/mirror_diode.sp through run.sh at mos_tt 27 C, mos_ss 80 C and mos_ff -20 C, 2026-12-25 11:16 UTC |
| 36 / 12 um, 2 | diode-connected | 3.2 % at worst | | schematic sweep, 2026-12-25 between 10:13 and 10:14 UTC |
| 10 / 2 um, 2 | drain fixed at 0.23 V | -5.0 % | +4.8 % | schematic, 2026-12-25 10:13 UTC |
| 10 / 2 um, 2 | drain at the output's Vds | 0.00 % | 0.01 % | schematic, 2026-12-25 10:13 UTC |

A fixed level shift only centres the error, so the reference drain must follow the tail's drain.

The change:

- MosMirror brings the gate of all its units out on its own port. Its ports become IREF (reference drains), GATE, IOUT (output drains) and VSS. A diode-connected mirror is GATE tied to IREF at the level above.
- The comparator's bias gains a servo amplifier. It senses the reference drain (IREF) and the tail's drain (the HbtPair's emitter node E) and drives GATE, so that the reference sinks IBIAS at the same Vds as the tail. The candidate is a five-transistor amplifier with an sg13_lv_pmos input pair (its inputs sit at 0.06 V to 0.3 V), an sg13_lv_nmos mirror load and a PMOS tail of about 5 uA, drawn from MosPair and MosRow units. Its input offset must stay under about 35 mV (10 mV of offset moves the ratio by 0.6 % to 0.8 %).
- The MosMirror benches emulate the servo: the reference drain is held at the output's Vds and the gate is swept until the reference sinks 10 uA. The real amplifier is designed, laid out and checked with the preamplifier, and the preamplifier's gain row covers it after extraction.
- The power budget grows by the amplifier's current, about 7 uA at 1.32 V (9 uW) at the fast corner, which still leaves about 60 uW against the 250 uW limit.

The review of this change found the servo loop close to oscillation and four smaller gaps (Design review, section Change C1). The change stood with these conditions until change C2 withdrew it:

- a 0.5 pF capacitor from GATE to IREF, drawn as a capacitor primitive, and the largest load on the IBIAS pin stated in the datasheet
- benches for the loop gain (45 degrees or more at every corner on the extracted netlist), an IBIAS step watched for at least 1 us, and a start-up from a 0 V supply at ss and -20 C
- an offset budget for the amplifier that depends on the tail's Vds, and its input-range inequality written into its description
- a bias for the amplifier's tail that does not rest on GATE, or a start-up device

## C2. A diode-connected tail over a stated common-mode range

C1 is withdrawn before it was built. Its own review (Design review, section Change C1) found a loop with 6.6 degrees of phase margin, oscillation with 200 fF on IREF, a 0.5 pF compensation capacitor that no primitive provides, a start-up that waits about 30 us on leakage at ss and -20 C, and 11 uW more at the fast corner. What the servo bought was the mirror's ratio, while what the comparator needs is its gain and power, and the diode-connected mirror costs at most 0.94 dB of gain at its worst error.

The change:

- The tail is the plain 1:4 MosMirror with GATE tied to IREF in the preamplifier. MosMirror keeps its GATE port, and its 3 % rows, which measure the mirror with both drains at one voltage, stay as they are.
- The comparator's input common-mode range is 0.95 V to 1.10 V. Below 0.95 V no NMOS tail holds its current at hbt_wcs and -20 C, so the range stops there, and every tap of a later flash ladder must lie inside it.
- The gain, offset, delay and power rows run at both ends of the range. The locked rows run at 0.95 V, and the project adds its own rows at 1.10 V.
- The sizing module predicts the gain from the tail current that the diode-connected mirror delivers at the tail's real Vds, which runs from -10.4 % at 0.18 V to +14.8 % at 0.46 V of the nominal 40 uA.

Its review (Design review, section Change C2) replaced the output time-constant rule with a measured settling figure, added the power row at 1.10 V, and left two open items for the 4-bit flash.

## C5. Two npn13G2 units a side, and the tail as a row

The Gilvar architecture builds the preamplifier from an npn13G2 pair of 4 units a side and a 1:4 MosMirror tail of 40 uA (section Blocks), and change C4 adds feed sources whose current tracks the tail. The feed study (Preamplifier note, section Feed sources) found that no sizing with 4 units a side settles within 1 ns at ss and 80 C: each npn13G2 unit puts about 3 fF on its collector, 13 fF of each output's capacitance with 4 units, and the settle row caps R C near 210 ps. This change was drawn and extracted before its review; the review's findings are in the Design review note, section Change C5.

The change:

- The pair is hbt_pair_n2, 2 units a side in one row (ABBA). Its dVbe sigma is 2.59 mV (signoff/primitives.toml) against 1.78 mV for 4 units, which leaves 3.05 mV of the comparator's 4 mV offset row for the latch, loads and feeds referred to the input. A single-row HbtPair sets its collector bars 0.85 um apart, which halves their coupling.
- The tail is a MosRow of 5 / 1 um sg13_lv_nmos units: 12 on E against 2 on IBIAS (60 uA by ratio from 10 uA), and one replica on the tail's gate that draws the feeds' reference (5 uA). It has no centroid statement, because its accuracy counts only through the gain and power rows (change C2). MosMirror stays a primitive of the library.
- The feeds are a MosRow of 2 / 0.5 um sg13_lv_pmos fingers, feed_a, feed_reference and feed_b, 2 fingers each, all gates on the reference's drain: each feed carries the replica's 5 uA, 15 % of its collector's current.
- The loads are two rppd segments of 0.5 x 6.1 um a side (6.3 kohm at typical).
- signoff/preamp.toml adds the rows preamp_gain_share (at least 18 dB at the gain row's corners), preamp_headroom (outputs at or above VDD - 0.20 V at slow_hot and at a new corner ss_cold, ss at 1.08 V and -20 C, both ends) and preamp_budget (at most 110 uW at fast_cold, both ends). The feeds' saturation at slow_hot and 1.10 V and at ss_cold and 0.95 V is a study on the extracted netlist (`scripts/preamp_study.py feeds`), because the extracted devices are renumbered and a bench can't name them.

## C7. A smaller tail, longer loads and a lighter latch for the power row at fast_hot

The specification's power row binds at every corner of its ranges, and fast devices on a hot die at 1.32 V draw the most. At that corner (fast_hot: ff, res and hbt bcs, 1.32 V, 80 C) and 1.10 V the sizing of change C5 drew 252.1 uW with alternating 5 mV, and 281.4 uW with the input held at the block's own threshold, where SA and SB hang near mid-rail for about 500 ps while both buffers and the latch's cross-coupled PMOS conduct. The diode-connected tail also delivers 68.8 uA there against 60 uA by ratio, because its units run in weak inversion and their current rises with the emitter's voltage. The planned change C6 (balanced drawing) is not yet built, and its tail, the common-centroid MosMirror, is not drawn: the tail stays C5's row of plain units with the replica beside the reference.

The change:

- The preamplifier's tail is 10 units against 2 on IBIAS (50 uA by ratio), and its loads are two rppd segments of 0.5 x 7.3 um a side, so the gain at res_low_hot stays near 14 dB.
- The latch's tail is 8 um, in two halves of 4 um either side of the input pair. Every row of the latch and buffer is its own mirror image, and the tracks of each pair are mirror images in x, nested about a net that is its own mirror image, so that a change of size no longer moves CLK beside one latch node only. This is the first part of change C6, for the latch and buffer alone and without its balance check.
- The cross-coupled PMOS are 0.2 um long, which cuts the current that they draw while SA and SB hang.
- Each buffer's PMOS tail is 4 um in 2 fingers, which limits the current of both buffers while SA and SB hang and keeps the losing output below VDD / 2 at 5 mV of input at fast_cold.
- signoff/comparator.toml adds the row power_threshold: at most 250 uW at typical, slow_hot, fast_cold and fast_hot and both ends of the input range, with the input held at the block's own threshold and 0.2 mV to either side.
