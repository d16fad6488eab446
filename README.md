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

Every cell is built from two-finger units that share their drain (chopper switches from single fingers round the quad), with one dummy finger at each row end, and sits inside a closed guard ring. The common-centroid cells also have a dummy row above and below. Every dummy gate is tied to the ring. The pair and the chopper quad are routed so that a half turn of the layout exchanges their matched devices, so both see the same wiring capacitance.

| cell | use | device | W/L (um) | fingers | pattern | ring | size (um) |
|---|---|---|---|---|---|---|---|
| `pair_cc` | OTA input pair | pfet_01v8_lvt | 40 / 1 each | 8 each | common centroid, ABBA over BAAB | n tap | 21.00 x 27.40 |
| `pair_id` | comparator input pair | nfet_01v8_lvt | 8 / 0.5 each | 4 each | interdigitated, AABBBBAA | p tap | 15.89 x 7.10 |
| `pair_nvt` | output common-mode sensing pair | nfet_03v3_nvt | 4 / 0.9 each | 4 each | interdigitated, AABBBBAA | p tap | 19.89 x 6.10 |
| `mirror` | bias mirror 1:4 | nfet_01v8_lvt | 2 / 2 reference | 4 reference | common centroid, BBABB in two rows | p tap | 34.01 x 9.29 |
| `mirror_cascode` | folding sink 1:2 with cascode | nfet_01v8_lvt | 2 / 2 under 2 / 0.5 | 4 and 4 reference | common centroid, BAB in two rows each | p tap | 26.97 x 17.21 |
| `chopper` | input and folding-node chopper | nfet_01v8_lvt | 2 / 0.35 each switch | 4 each | common centroid, two rows | p tap | 15.99 x 10.67 |
| `chopper_nvt` | native chopper | nfet_03v3_nvt | 4 / 0.5 each switch | 4 each | common centroid, two rows | p tap | 17.49 x 12.67 |
| `chopper_p` | PMOS load chopper (design review R12) | pfet_01v8_lvt | 4 / 0.35 each switch | 4 each | common centroid, two rows | n tap | 16.10 x 12.78 |
| `cap_array` | five binary bits, 1 to 16 units | cap_mim_m3_1 | 6.92 x 6.92 capm, 99.97 fF a unit | 31 units, 32 dummies | point-symmetric 5 x 7 grid in a ring of dummies | p tap | 88.21 x 89.00 |
| `guard_ring_p`, `guard_ring_n`, `guard_ring_double` | the ring primitive alone | | | | | p, n, p inside n | 4.93, 5.04, 7.14 square |

Sizes are from the LEF check of `signoff run signoff/cdc_frontend.toml` on 2026-12-19 (no corner). The ring cells hold no device, and signoff's LVS refuses such a cell, so their LVS items stay open in `signoff/pending` with a `tool:` reason, and `make ringcheck` stands in for them.

| cell | ports |
|---|---|
| pairs | `da`, `db` drains, `ga`, `gb` gates, `s` common source (met3), `b` body ring (met1) |
| `mirror` | `iin` reference input (drain and gates), `out`, `s`, `b` |
| `mirror_cascode` | `iin` (cascode drain and lower gates), `out`, `vcas` cascode gates, `s`, `b` |
| choppers | `ip`, `in` inputs, `op`, `on` outputs, `ck` (straight), `ckb` (crossed), `b` |
| `cap_array` | `top` common top plate (met4), `c0` to `c4` bottom plates by group (met3), `b` ring, plane, shield and dummies |
| ring cells | `b` inner ring, `guard` outer ring of the double ring |

## Capacitor array

Each unit of `cap_array` is a cap_mim_m3_1 drawn by kirlo: a met3 bottom plate, the capm top plate and a via3 array up to a met4 square. The active units' met4 squares are joined into one mesh, the common top plate, under a grounded met5 shield, and a grounded met1 plane lies under every group whose `plane` flag is set (the C-2C section of the trim array will have none, design review R5). The units sit in a grid that is point-symmetric about its centre unit, so every group's centroid is the array's centre, and a ring of dummy units with both plates grounded surrounds them. Each bottom plate drops a met3 tab into the channel below its row, where a met2 track per group runs to that group's met3 bus. `make capreport` runs `signoff extract` on the array and writes each group's capacitance and the parasitics of the top net into `doc/cap_array.md`.

## Design study

The block's sizing is code that can be rerun for another sensor. `sensors/default.toml` describes the default sensor (2.0 pF nominal, 0.5 pF span, 1 MHz, N = 1024, 1.5 pF on the sense pin), and `python -m kirlo.design.sizing --sensor FILE` derives Cref, the trim unit and C-2C section, Cint, the ICMFB capacitors, the OTA's load in p2 and its crossing target, and the OTA's devices, currents and Cc from it. It prints the current budget, the headroom of every saturated device at the seven corners, the crossing at the slowest corner, the output pole against the crossing, the integrator step, the settling in p2 and the kT/C noise against the LSB. A sensor whose budgets do not close (60 uA for the OTA and comparator, say) is refused with the figures and a non-zero exit. `make sizing` writes the same note, and `doc/sizing.md` is the committed copy for the default sensor.

| module | content |
|---|---|
| `kirlo/design/resolution.py` | resolution of an incremental loop of any order (10 bits first order, 19 bits second order at N = 1024), checked against brute-force simulations of ideal loops |
| `kirlo/design/gmid.py` | gm/Id, current density, gds and Vdsat of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at the seven corners, swept with ngspice into `kirlo/design/tables` (`make tables`); CI re-simulates one point of each table |
| `kirlo/design/sizing.py` | the hand sizing and the design note |
| `kirlo/design/modulator.py` | the behavioural first-order incremental loop in the charge domain: sense and summing-node capacitances, the swap, the ICMFB with finite gain and its capacitors planned or switched, finite OTA gain, the C-2C weights and the comparator offset |
| `kirlo/kit.py` | the kit's model files of each corner, included directly for fast ngspice starts |

## Own checks

`make centroid` reads every matched cell's GDS: it extracts the MOS fingers with their gate, source and drain nets (or the MIM units with their bottom-plate nets), groups them, and requires each group's centroid on the centre of the active devices within half the grid. It also requires equal gate area where the groups are meant to be equal (pairs, chopper switches), the expected unit count of each capacitor group, dummies at every row end, dummy rows above and below a common-centroid MOS array with a finger over every finger of the active row next to them, and a ring of dummy units around a capacitor array. In a capacitor array, every unit, active or dummy, must have the same capm area, the grounded met1 plane must lie under the whole bottom plate of every unit whose group has its `plane` flag set and under no unit of any other group, and met5 must cover the capm of every active unit. `make ringcheck` reads every catalogued cell's GDS and proves that its tap ring is one closed loop on tap, implant, li1 and met1, contacted along its whole length, with every diffusion, gate, well and capacitor inside its hole. A planted fault in `tests/faults` leaves a ring segment out of the generator, and `signoff run` requires `make ringcheck` to fail on it.

## Layout of the repository

| folder | content |
|---|---|
| `kirlo/tech.py` | SKY130 layer numbers and the rule values that the drawing code uses |
| `kirlo/params.py` | parameter classes, which refuse values outside the kit or the project's rules |
| `kirlo/circuits/`, `kirlo/netlist.py` | netlist descriptions, and their SPICE through Hdl21 or plain |
| `kirlo/patterns.py` | placement patterns: the order of units and fingers along each row |
| `kirlo/layout/` | devices, taps and rings, the array router, and the pair, mirror, chopper and ring generators |
| `kirlo/views/` | LEF abstracts, and the capacitor array report |
| `kirlo/checks/` | common-centroid check (`make centroid`) and guard-ring check (`make ringcheck`), both read from the GDS |
| `kirlo/catalog.py` | the catalogued cells |
| `kirlo/design/`, `sensors/` | the design study and the sensor descriptions |
| `spice/`, `lef/` | committed views, equal to the rebuilt ones (`make update` renews them) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `benches/review/` | short stand-in decks behind the design review's cases |
| `doc/` | design review table, capacitor array report, sizing note |
| `tests/` | pytest, with own inputs in `tests/cases` and planted faults in `tests/faults` |
