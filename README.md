# kirlo

kirlo draws the matched analog structures of SKY130 sensor interfaces from typed Python parameters: differential pairs, mirrors, chopper switches, unit-capacitor arrays and their guard rings. Each catalogued cell is generated into a SPICE netlist (through Hdl21), a GDS layout drawn with klayout.db from our own devices, never the kit's PCells, and a LEF abstract. The cells are built for the front end of a first-order incremental capacitance-to-digital converter at 1.2 V and 1 MHz, which is the block that the specification in `signoff/cdc_frontend.limits.toml` describes.

## Set-up

```
make          # creates .venv if it is missing and builds every catalogued cell's views into build/
make check    # builds from source, runs pytest and runs signoff run signoff/cdc_frontend.toml
```

The project needs Python 3.11, ngspice, KLayout, Magic, Netgen, OpenVAF, the sky130A kit under `$PDK_ROOT`, and the machine's sign-off command `signoff`. `signoff run` makes DRC (KLayout and Magic), LVS, extraction, the LEF check and the specification table. Only a run whose last line is `SIGNOFF PASS` is signed off. Until the block is built, the run ends `SIGNOFF OPEN`, and every figure that is not met yet is listed in `signoff/pending`.

The venv holds hdl21 and sky130-hdl21 7.0.0, and the netlists are written through Hdl21 (the build prints `netlist through hdl21` for each cell). When the venv cannot be built, the same generators write plain SPICE and the build prints `netlist through plain`. The committed netlists in `spice/` come from the Hdl21 path, and that is the path CI runs. A test netlists every cell both ways and requires the same devices, sizes and connections.

## Catalogued cells

| cell | use | device | W/L per device (um) | fingers per device | pattern | ring | size (um) |
|---|---|---|---|---|---|---|---|
| `pair_cc` | OTA input pair | pfet_01v8_lvt | 40 / 1 | 8 | common centroid, ABBA over BAAB, dummy rows above and below | n tap | 21.00 x 27.26 |
| `pair_id` | comparator input pair | nfet_01v8_lvt | 8 / 0.5 | 4 | interdigitated, AABBBBAA | p tap | 15.89 x 7.10 |
| `pair_nvt` | output common-mode sensing pair | nfet_03v3_nvt | 4 / 0.9 | 4 | interdigitated, AABBBBAA | p tap | 19.89 x 6.10 |

Sizes are from `signoff run signoff/cdc_frontend.toml` of 2026-12-19 (the LEF check, no corner). Each pair is built from two-finger units that share their drain, with one dummy finger at each row end. The common-centroid pair also has a dummy row above and below, and its routing is symmetric under a half turn that exchanges A and B, so both devices see the same wiring capacitance. Every dummy gate is tied to the ring.

| port | net |
|---|---|
| `da`, `db` | drains of A and B (met3) |
| `ga`, `gb` | gates of A and B (met3) |
| `s` | common source, on both sides (met3) |
| `b` | body, the guard ring (met1) |

## Layout of the repository

| folder | content |
|---|---|
| `kirlo/tech.py` | SKY130 layer numbers and the rule values that the drawing code uses |
| `kirlo/params.py` | parameter classes, which refuse values outside the kit or the project's rules |
| `kirlo/circuits/`, `kirlo/netlist.py` | netlist descriptions, and their SPICE through Hdl21 or plain |
| `kirlo/layout/` | devices, taps and rings, and the pair generator |
| `kirlo/views/lef.py` | LEF abstracts |
| `kirlo/checks/centroid.py` | common-centroid and dummy check, read from the GDS (`make centroid`) |
| `kirlo/catalog.py` | the catalogued cells |
| `spice/`, `lef/` | committed views, equal to the rebuilt ones (`make update` renews them) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `benches/review/` | short stand-in decks behind the design review's cases |
| `doc/` | design review table |
| `tests/` | pytest, with own inputs in `tests/cases` |
