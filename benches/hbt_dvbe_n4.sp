HbtPair N=4 dVbe, each side diode-connected at 5 uA a unit
xdut side_a side_b side_a side_b 0 0 hbt_pair_n4
ia 0 side_a 20u
ib 0 side_b 20u
.op
.control
run
let dvbe_mv = 1000 * (v(side_a) - v(side_b))
print dvbe_mv
.endc
.end
