# Gilvar

Gilvar draws matched BiCMOS layout primitives for IHP SG13G2 as typed Python objects. Each object holds its devices and their nets once, and writes its SPICE subcircuit, its GDS cell and its LEF abstract from that one record. The primitives are proved on a flash-ADC comparator (bipolar preamplifier, clocked latch, self-biased buffer).

## Commands

| Command | What it does |
| --- | --- |
| `make` | builds every layout and netlist from source into build/ (`klayout -zz -r scripts/build_layout.py`) and runs the own layout checks on the built GDS |
| `make test` | `make`, then pytest, then `signoff run` on signoff/primitives.toml and signoff/comparator.toml |
| `make views` | copies the built SPICE and LEF views into cells/ and lef/, where they are committed |

CI runs `.ci/run`, which installs the Python packages, calls `make test`, prints signoff/pending and fails when a sign-off run ends in FAIL or ERROR.

## Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC, LVS through Magic and Netgen, parasitic extraction, our benches on the extracted netlists over the locked corners and mismatch, the committed-view comparison and the planted faults. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not met yet.

signoff/comparator.limits.toml and signoff/corners.toml are the locked specification, copied unchanged.

## What is installed, and from where

| Item | Source |
| --- | --- |
| KLayout 0.30 with the SG13_dev PCells, IHP SG13G2 0.3.0 | the machine, kit under PDK_ROOT (default /opt/pdk) |
| ngspice 45, Magic 8.3, Netgen, signoff | the machine |
| klayout (Python module), gdstk, pytest | PyPI, installed by .ci/run |

Every package that the product brief names is served here.

## Primitives

| Primitive | Ports | Parameters |
| --- | --- | --- |
| HbtPair | CA CB BA BB E VSS | units per side (2, 4, 6 or 8), literal pattern (ABBA, ABBA/BAAB), le fixed at 0.9 um |

The measured figures are in doc/hbt_pair.md, and the review of the plan is in doc/design_review.rst.
