Clock power of an ideal CLK source into a known capacitor

* CLOCK INTO 20 FF
VCLK clk 0 PULSE(0 1.32 0.5n 30p 30p 0.97n 2n)
CLOAD clk 0 20f

.control
tran 1p 64n 0 1p

* SOURCE POWER AND CHARGE
let idel = -i(vclk)
let pdel = v(clk) * idel
let ipos = (idel + abs(idel)) / 2
meas tran energy integ pdel from=0 to=64n
meas tran charge integ ipos from=0 to=64n

* FIGURES OVER 32 CYCLES
let cycles = 32
let fclk = 500e6
let vi_power_uw = energy / 64n * 1e6
let qpos_per_cycle_fc = charge / cycles * 1e15
let power_uw = 1.32 * charge / cycles * fclk * 1e6
let cv2f_uw = 20e-15 * 1.32 * 1.32 * fclk * 1e6
print energy vi_power_uw qpos_per_cycle_fc power_uw cv2f_uw
.endc
.end
