# Second review cases

Two cases of the second review could be shown before any block exists, each with one small deck under benches/studies. The other two need the latch or concern the LEF writer, and the Design review lists them with their status.

Both decks run in batch ngspice 45 with one thread through benches/studies/run.sh. The script makes a run folder under /tmp/studies, copies the kit's .spiceinit into it, fills in the model path and every NAME=VALUE setting given on the command line (such as corner=hbt_wcs), and keeps the output as run.log, whose first line is the start time in UTC. The run folders are not committed.

## Clock power

An ideal pulse source (0 V to 1.32 V, 500 MHz, 30 ps edges, 50 % duty) drives 20 fF and nothing else. On each rising edge the source delivers C V^2 / 2 to the capacitor, and on each falling edge it takes the same energy back, so the integral of v x i over whole cycles tends to zero and says nothing about the charge that the clock costs. The positive charge that the source delivers per cycle, times VDD and 500 MHz, gives C V^2 f.

- Deck: benches/studies/clock_power.sp
- Command: `benches/studies/run.sh benches/studies/clock_power.sp`
- Run: clock_power, 2026-12-25 10:02:41 UTC (1 ps step over 64 ns, 32 cycles)

| Figure | Value |
| --- | --- |
| integral of v x i over 32 cycles | 3.7 fJ |
| v x i averaged over the 64 ns | 0.058 uW |
| positive charge delivered per cycle | 26.4 fC |
| 1.32 V x charge per cycle x 500 MHz | 17.42 uW |
| C V^2 f for 20 fF at 1.32 V (hand calculation) | 17.42 uW |

The residual of 0.058 uW falls to 0.0058 uW when the same deck runs with a 0.1 ps step (run clock_power_fine, 2026-12-25 10:02:55 UTC), so it is quadrature error of the measurement and not charge.

## Input common mode at the ladder taps

One npn13G2 unit (Nx = 1, le = 0.9 um, we = 0.07 um) carries 5 uA from an ideal emitter sink, which is its share of the 40 uA tail at balance. The collector is held at 0.9 V, near its level at the low supply, and the base is stepped over the seven taps of a ladder centred on 0.95 V with 40 mV between taps (0.83 V to 1.07 V). The emitter voltage is what is left across the tail.

- Deck: benches/studies/vbe_unit.sp
- Command: `benches/studies/run.sh benches/studies/vbe_unit.sp corner=CORNER temp=TEMP`
- Run folder: vbe_unit_CORNER_TEMP

| Run | Start (UTC) | Vbe at 5 uA | Tail headroom at 0.83 V | at 0.95 V | at 1.07 V |
| --- | --- | --- | --- | --- | --- |
| vbe_unit_hbt_wcs_-20 | 2026-12-25 10:02:41 | 0.773 V | 57 mV | 177 mV | 297 mV |
| vbe_unit_hbt_bcs_-20 | 2026-12-25 10:02:41 | 0.761 V | 69 mV | 189 mV | 309 mV |
| vbe_unit_hbt_typ_27 | 2026-12-25 10:02:42 | 0.708 V | 122 mV | 242 mV | 362 mV |
| vbe_unit_hbt_wcs_80 | 2026-12-25 10:02:42 | 0.649 V | 181 mV | 301 mV | 421 mV |

Vbe moves by less than 0.1 mV across the taps, and the collector current stays within 0.4 % of 5 uA at every tap of every run, including the top tap where the base-collector junction is forward biased by 0.17 V.

At hbt_wcs and -20 C the lowest tap leaves 57 mV across the tail, against 177 mV at the centre tap. A tail device in ideal weak inversion would lose 1 - exp(-Vds / VT) = 7 % of its current at 57 mV and -20 C (hand calculation), so no single NMOS tail holds its current within 3 % at that tap.

The VBIC model prints "The temperature limiting function received NaN" once in every run away from 27 C. With selft=0 on the instance the message goes and Vbe moves by 0.06 mV (run vbe_unit_selft0_hbt_wcs_-20, 2026-12-25 10:02:45 UTC), so the figures above stand.
