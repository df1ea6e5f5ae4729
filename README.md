# Gilvar

Gilvar draws matched BiCMOS layout primitives for IHP SG13G2 as typed Python objects. Each object holds its devices and their nets once, and writes its SPICE subcircuit, its GDS cell and its LEF abstract from that one record. The primitives are proved on a flash-ADC comparator (bipolar preamplifier, clocked latch, self-biased buffer).

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds every layout and netlist from source into build/ (`klayout -zz -r scripts/build_layout.py`) and runs the own layout checks on the built GDS |
| `make test` | `make`, then pytest, then `signoff run` on each of signoff/primitives.toml, latch_buffer.toml, preamp.toml and comparator.toml (every one runs whole, and `make test` fails when any ends in FAIL or ERROR), then `make prediction`, which compares the extracted preamplifier's typical gain in that run with gilvar.sizing |
| `make views` | copies the built SPICE and LEF views into cells/ and lef/, where they are committed |

On first use, `make` creates a virtual environment in build/venv with the machine's `python3 -m venv` and fetches into it from PyPI the packages that pyproject.toml lists with its test extra (klayout, gdstk and pytest with their dependencies, about 45 MB to fetch and 310 MB installed). Every Python step runs in it, so the machine's python3 needs no package of its own. The environment is made again when pyproject.toml changes, and `make clean` removes it.

Each step that starts KLayout, pytest or signoff gets its own temp folder under build/tmp. The kit's PCell loader writes a module of a fixed name into the temp folder, so two builds that shared one could collide.

CI runs `.ci/run`, which checks the machine's tools, calls `make test`, prints the verdict of each sign-off run and signoff/pending, and fails when `make test` fails.

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC, LVS through Magic and Netgen, parasitic extraction, our benches on the extracted netlists over the locked corners and mismatch, the committed-view comparison and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not met yet.

signoff/comparator.limits.toml and signoff/corners.toml are the locked specification, copied unchanged.

No extracted netlist of the project holds wiring resistance on npn13G2 nets. Magic writes no resistor on the HbtPair cells, so hbt_pair_n2 and hbt_pair_n4 are extracted with capacitance alone, and hbt_pair_ringed comes out with none (the reason is in signoff/primitives.toml). The centroid check and LVS guard the pairs' geometry instead.

## What is installed, and from where

| Item | Source |
| --- | --- |
| KLayout 0.30 with the SG13_dev PCells, IHP SG13G2 0.3.0 | the machine, kit under PDK_ROOT (default /opt/pdk) |
| ngspice 45, Magic 8.3, Netgen, signoff | the machine |
| klayout (Python module), gdstk, pytest | PyPI, into build/venv by the first `make` (gdstk reads the built GDS in the tests, as a second reader beside KLayout) |

Every package that the product brief names is served here.

## Primitives

The MOS primitives are drawn on one strip of diffusion a row, with shared source and drain columns and their nets on tracks over the row (MosPair note, section Drawing); scripts/render.py renders a built cell as a PNG.

| Primitive | Ports | Parameters | Note |
| --- | --- | --- | --- |
| HbtPair | CA CB BA BB E VSS | units per side (2, 4, 6 or 8), literal pattern (ABBA, ABBA/BAAB), le fixed at 0.9 um, tie always True (an untied pair is drawn only inside RingedHbtPair) | doc/hbt_pair.md |
| MosMirror | IREF GATE IOUT VSS | unit W, L and fingers, reference and output units, dummies per end, pattern (DOOROOOOROOD) | doc/mos_mirror.md |
| MosPair | DA DB GA GB S and the bulk (VSS or VDD) | unit W, L and fingers, units per side (2 to 16, even), dummies per end (0 to 4), literal pattern (DABBAD), model | doc/mos_pair.md |
| LatchPair | A B SA SB and the bulk, or A B and the bulk where the sources sit on it | as MosPair, and sources (separate or bulk) | doc/mos_pair.md |
| MosRow | the devices' nets and the bulk | a row of named devices, each with its W, L, fingers and drain, gate and source nets; dummies per end, each one finger of its neighbour | doc/mos_pair.md |
| ResistorPair | TA TB BA BB VSS and the dummy net | segment w and l, segments per side (2, 4, 6 or 8), dummies per end, dummy net, pattern | doc/resistor_pair.md |
| DiffRoute | P N VSS | the P half's Manhattan points on the grid, the axis, the layer (Metal2 to Metal4), width, shield gap and width, and which end's shield vias meet the VSS strap; the N half is the mirror of the P half | doc/diff_route.md |
| TieRing, IsolationRing | VSS or VDD | inner box (each side at least 0.7 um for a tie ring, 2.9 um for an isolation ring), width (at least 0.6 um), contact pitch (at least 0.34 um and at least the least pitch that the ring's sides can be split by without breaking Cnt.b), net | doc/rings.md |

Every parameter is checked when the object is made, and a bad one raises a ValueError that names the parameter, its value and the legal range. The cells that are built, checked and signed off are listed in gilvar/library.py.

A set that a constructor accepts is a promise that its cell is clean in DRC, LVS and the own checks. scripts/random_draw.py draws accepted sets for a score, and `python3 -m gilvar build --cases FOLDER` and `check --cases FOLDER` build and check them. Every set that a draw found broken is kept in tests/cases/draw with its seed and cause, and `make test` builds and checks each. tests/cases/edges holds sets at the edges of MosPair, LatchPair and MosRow for the mirrored tracks (the split tail's form at the least and the largest sizes, mirror-image drains, a 0.2 um long LatchPair without dummies), built and checked the same way; with the 40 compact sets of tests/cases/draw they were clean in DRC and LVS too (`signoff run --only drc,lvs` on a scratch configuration, 2026-12-26 08:32 UTC).

## Own layout checks

signoff can't see rings, centroids or route lengths, and two of the kit's rules (LU.b and the spaces beside wide lines) are measured in our own code as well, so `make` runs these checks of ours on every built GDS (`python3 -m gilvar check`). Each reads the GDS alone and takes the design's statements (a pair's nets and pattern, a ring's net and pitch) from the objects.

| Check | Proves |
| --- | --- |
| centroid (gilvar/checks/centroid.py) | the two sides of each matched primitive share a centroid exactly (the sums of the unit centres agree in database units, with no tolerance), every unit sits on its row's line at the primitive's unit pitch or, on a MOS strip, at its stated place in the row (the fingers of one letter side by side are joined into units of the stated finger count), every row lies at the primitive's row pitch, and each row read from the GDS spells the stated pattern; a statement may name a net by a point on it and take only the units inside a box, and an rppd statement may hold the resistor bodies open so that a side is found by the net between its segments |
| rings (gilvar/checks/rings.py) | each ring is closed on every continuous layer around its cell, has contacts on every side at no more than its pitch, and reaches the label of its stated net |
| latchup (gilvar/checks/latchup.py) | every N+ area outside NWell lies within 20 um of a substrate tie (the kit's rule LU.b) |
| routes (gilvar/checks/routes.py) | the two halves of every mirrored route are paths of the stated width whose centre-line lengths (perimeter / 2 - W, cross-checked by area over width with gdstk) differ by one grid step at most, with shield metal beside every segment at the stated gap up to both ends, and no half touches the shield net |
| wide_metal (gilvar/checks/wide_metal.py) | the space beside wide lines: 0.22 um on Metal1 wider than 0.3 um and 0.24 um on Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 wider than 5 um over a run above 50 um |

The review of the plan is in doc/design_review.rst, and the changes to the plan in doc/plan_changes.md.

## Blocks

| Block | Ports | State | Note |
| --- | --- | --- | --- |
| latch_buffer | INP INN CLK OUTP OUTN VDD VSS | candidate 5e (the StrongARM without the reset of PA and PB, each self-biased amplifier driving its output): netlist and layout from the primitives' units, every row its own mirror image with the tail in halves either side of the input pair, the NMOS latch pair's facing columns both drains where its two sides meet, the buffers beside the latch's rows, inside a tie ring (clean in DRC, LVS, PEX and the own checks), its delay and power bench at 30 mV and VDD - 0.20 V (signoff/latch_buffer.toml, run by `make test`: the power row and the area goal are met after extraction; the delay row and the wiring goal are open in signoff/pending) | doc/latch_buffer.md |
| preamp | INP INN OUTP OUTN IBIAS VDD VSS | hbt_pair_n2, preamp_load and two MosRows (the tail of 10 units with its replica, and the PMOS feed sources) as cells inside a tie ring and an isolation ring (clean in DRC, LVS, PEX and the own checks), its gain, settling and power benches with the extracted latch_buffer as the load (signoff/preamp.toml, run by `make test`: the 12 dB gain, settling, headroom and 110 uW budget rows hold at both ends of 0.95 V to 1.10 V; the 18 dB and 22.9 dB gain rows and the area goal are open in signoff/pending) | doc/preamp.md |
| comparator | INP INN CLK IBIAS OUTP OUTN VDD VSS | the preamplifier with exits and the latch and buffer on one axis, joined by one shielded Metal4 route (clean in DRC, LVS, PEX, LEF and the own checks), its delay, step, power, threshold, gain and ripple benches (signoff/comparator.toml, run by `make test`; its run of 2026-12-26 11:15 UTC: the block's threshold lies within 0.2 mV of zero at every corner that the threshold bench runs; every 5 mV decision right after 100, 50, 20 or 5 mV of the other sign is right at typical, slow_hot, fast_cold, fast_hot and typical_low_cold (tt, 1.08 V, -20 C) at both ends of the input range; the delay row, which takes in the first 5 mV decision after 100 mV of the other sign, holds at four of its five corners, 335.7 ps at worst at typical_low_cold, and is open at slow_hot at 433.3 ps; the ripple row holds; the power row holds at all four of its corners, 217.1 uW at worst at fast_hot (ff, 1.32 V, 80 C) and 1.10 V, and the project's power_threshold row, with the input held at the block's own threshold, 236.6 uW there; the gain row holds; the offset bench is not built) | doc/comparator.md |

## Studies

| Study | Run by | Note |
| --- | --- | --- |
| latch and buffer | `python3 scripts/latch_study.py corners`, `signal`, `robust` and `offset` (ngspice decks in benches/studies/latch, measured by gilvar/measure.py) | doc/latch_study.md |
| latch and buffer memory on the extracted block | `build/venv/bin/python scripts/latch_memory.py`, after `signoff run signoff/latch_buffer.toml` (ramps both ways, alternating signs, a decision after 20 ns of reset, at both slow corners) | doc/latch_buffer.md |
| preamplifier sizing | `build/venv/bin/python -m gilvar.sizing` (the thesis relations, the sizing and the predicted gain at the corners from an operating point of cells/preamp.spice) | doc/preamp.md |
| preamplifier on extracted cells | `build/venv/bin/python scripts/preamp_study.py offset`, `crossings`, `feeds` and `resistors`, after `signoff run signoff/preamp.toml` (the offset staircase timed in core-seconds, the gain at the corner crossings, each feed's Vsd against its saturation voltage, the wiring resistors on the npn13G2 nets); `forward` on cells/preamp.spice | doc/preamp.md |
| preamplifier feed study | `build/venv/bin/python scripts/preamp_feed_study.py --sizings f25` (benches/studies/preamp/feed.sp in schematic at the gain row's corners, ss_cold and both ends) | doc/preamp.md |
