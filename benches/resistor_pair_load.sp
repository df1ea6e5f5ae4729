ResistorPair load, each side forced with 10 uA from its top, bottoms grounded
xdut top_a top_b 0 0 0 vdd resistor_pair_load
vsupply vdd 0 {vdd}
iforce_a 0 top_a 10u
iforce_b 0 top_b 10u

* SIDE BY HAND
.param hand_segments = 2 hand_w = 0.5u hand_l = 8.1u
* The kit's rppd adds 6 nm to w, and its r3_cmc model adds xw = 6 nm more. The heads have their own
* temperature coefficient (tc1rc).
.param hand_body = {rsh_rppd * hand_l / (hand_w + 12n)}
.param hand_heads = {2 * 35e-6 / hand_w}
* A B source carries the value because .control cannot read a .param.
bhand hand 0 v = {hand_segments} * ({hand_body} * (1 + 170e-6 * (temper - 27) + 0.4e-6 * (temper - 27) * (temper - 27)) + {hand_heads} * (1 - 950e-6 * (temper - 27)))
.op

.control
run
let r_a_ohm = v(top_a) / 10e-6
let r_b_ohm = v(top_b) / 10e-6
let hand_ohm = v(hand)
let deviation_a = 100 * (r_a_ohm / hand_ohm - 1)
let deviation_b = 100 * (r_b_ohm / hand_ohm - 1)

* worse side by magnitude, sign kept
if abs(deviation_a) ge abs(deviation_b)
  let error_pct = deviation_a
else
  let error_pct = deviation_b
end
let ratio_pct = 100 * (r_a_ohm / r_b_ohm - 1)
print r_a_ohm r_b_ohm hand_ohm error_pct ratio_pct
.endc
.end
