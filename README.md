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

Every cell is built from two-finger units that share their drain (chopper switches from single fingers round the quad), with one dummy finger at each row end, and sits inside a closed guard ring. The common-centroid cells also have a dummy row above and below. Every dummy gate is tied to the ring. The pair and the chopper quad are routed so that a half turn of the layout exchanges their matched devices, so both see the same wiring capacitance. A common-centroid pair of more than 18 units a device is folded into two pairs of rows, ABBA, BAAB, BAAB and ABBA for the OTA's sinks, and an interdigitated mirror of more than 18 units into two equal symmetric rows, so that every column still holds both devices equally. The catalogued cells are too short to be folded. A pair can also be cross-coupled, each gate on the other device's drain, and give each device a source of its own, as the comparator's latch pairs are. A dummy finger then parts the two devices wherever their sources meet in a row. In a single interdigitated row the shared source's track can be drawn between the two drains' tracks (`centre_source`), so that both drains lie beside it alike.

| cell | use | device | W/L (um) | fingers | pattern | ring | size (um) |
|---|---|---|---|---|---|---|---|
| `pair_cc` | OTA input pair | pfet_01v8_lvt | 40 / 1 each | 8 each | common centroid, ABBA over BAAB | n tap | 21.00 x 27.40 |
| `pair_id` | interdigitated pair on its own | nfet_01v8_lvt | 8 / 0.5 each | 4 each | interdigitated, AABBBBAA | p tap | 15.89 x 7.10 |
| `pair_nvt` | output common-mode sensing pair | nfet_03v3_nvt | 4 / 0.9 each | 4 each | interdigitated, AABBBBAA | p tap | 19.89 x 6.10 |
| `mirror` | bias mirror 1:4 | nfet_01v8_lvt | 2 / 2 reference | 4 reference | common centroid, BBABB in two rows | p tap | 34.01 x 9.29 |
| `mirror_cascode` | folding sink 1:2 with cascode | nfet_01v8_lvt | 2 / 2 under 2 / 0.5 | 4 and 4 reference | common centroid, BAB in two rows each | p tap | 26.97 x 17.21 |
| `chopper` | input and folding-node chopper | nfet_01v8_lvt | 2 / 0.35 each switch | 4 each | common centroid, two rows | p tap | 15.99 x 10.67 |
| `chopper_nvt` | native chopper | nfet_03v3_nvt | 4 / 0.5 each switch | 4 each | common centroid, two rows | p tap | 17.49 x 12.67 |
| `chopper_p` | PMOS load chopper (design review R12) | pfet_01v8_lvt | 4 / 0.35 each switch | 4 each | common centroid, two rows | n tap | 16.10 x 12.78 |
| `cap_array` | five binary bits, 1 to 16 units | cap_mim_m3_1 | 6.92 x 6.92 capm, 99.97 fF a unit | 31 units, 32 dummies | point-symmetric 5 x 7 grid in a ring of dummies | p tap | 88.21 x 89.00 |
| `trim_array` | 8-bit baseline trim: five binary bits, three C-2C bits, their drivers and inner-node resets | cap_mim_m3_1, nfet_01v8_lvt, pfet_01v8_lvt | 6.91 x 6.91 capm unit (100.04 fF), C-2C 9.84 and 6.64 | 31 units, 32 dummies, 7 C-2C capacitors | binary grid as `cap_array`, C-2C in one row without a plane | p tap | 127.73 x 125.33 |
| `guard_ring_p`, `guard_ring_n`, `guard_ring_double` | the ring primitive alone | | | | | p, n, p inside n | 4.93, 5.04, 7.14 square |

Sizes are from the LEF check of `signoff run signoff/cdc_frontend.toml` on 2026-12-19 (no corner), and that of `trim_array` on 2026-12-20. The `ota` cell is catalogued too, with the parameters that the sizing gives the default sensor; it is described under OTA layout. The `comparator` cell is catalogued with the parameters of `kirlo.design.comparator` and is described under Comparator, and `trim_array` with those of `kirlo.design.trim` under Trim array. The ring cells hold no device, and signoff's LVS refuses such a cell, so their LVS items stay open in `signoff/pending` with a `tool:` reason, and `make ringcheck` stands in for them.

| cell | ports |
|---|---|
| pairs | `da`, `db` drains, `ga`, `gb` gates (none when cross-coupled), `s` common source or `sa`, `sb` own sources (met3), `b` body ring (met1) |
| `mirror` | `iin` reference input (drain and gates), `out`, `s`, `b` |
| `mirror_cascode` | `iin` (cascode drain and lower gates), `out`, `vcas` cascode gates, `s`, `b` |
| choppers | `ip`, `in` inputs, `op`, `on` outputs, `ck` (straight), `ckb` (crossed), `b` |
| `comparator` | `inp`, `inn` inputs, `latch` clock, `dout` (high when `inp` is above `inn`), `doutb`, `vdda`, `vss` (outer ring, met1) |
| `cap_array` | `top` common top plate (met4), `c0` to `c4` bottom plates by group (met3), `b` ring, plane, shield and dummies |
| `trim_array` | `sense` common plate, `exc` excitation phase, `p1` inner-node reset, `vcmo` reset level, `trim0` to `trim7` code (`trim7` the MSB), `vddd`, `vss` (outer ring, met1) |
| ring cells | `b` inner ring, `guard` outer ring of the double ring |

## Capacitor array

Each unit of `cap_array` is a cap_mim_m3_1 drawn by kirlo: a met3 bottom plate, the capm top plate and a via3 array up to a met4 square. The active units' met4 squares are joined into one mesh, the common top plate, under a grounded met5 shield, and a grounded met1 plane lies under every group whose `plane` flag is set (the trim array's C-2C section, drawn apart from the array, has none, design review R5). The units sit in a grid that is point-symmetric about its centre unit, so every group's centroid is the array's centre, and a ring of dummy units with both plates grounded surrounds them. Each bottom plate drops a met3 tab into the channel below its row, where a met2 track per group runs to that group's met3 bus. `make capreport` runs `signoff extract` on the array and writes each group's capacitance and the parasitics of the top net into `doc/cap_array.md`.

## OTA

The `ota` cell is the front end's chopper-stabilised two-stage OTA. `kirlo.design.sizing` derives its parameters from the sensor description and `kirlo/circuits/ota.py` builds it from the primitives' generators, so another sensor gives another OTA with no hand edit. Its netlist is `spice/ota.spice`, and its layout is described under OTA layout below.

A PMOS input pair (40/1 um at 4 uA a side) folds into NMOS sinks whose drains sit near 0.2 V, and NMOS and PMOS cascodes complete the first stage. The second stage is an NMOS common-source pair with PMOS loads on a fixed bias, compensated on each side by 16 MIM units of 100 fF in series with a native nulling resistor in triode. Chopper quads of nfet_01v8_lvt sit at the inputs and at the folding nodes, and a quad of pfet_01v8_lvt sits between the PMOS loads and their cascodes, so that the loads' mismatch is chopped too (design review R12).

The ICMFB holds the mean of the two summing nodes at vcmi in p2, where half of each packet arrives as common mode (design review R1, R14, R15). Two PMOS devices at the input pair's current density, with their gates on `inp` and `inn`, sense the mean against a replica of both at `vcmi`. They have a 6 uA tail of their own, so they share the input pair's headroom but not its tail. Their drains fold into cascoded NMOS sinks, and a PMOS mirror of 10 to 1 multiplies the replica side onto `icm`, so the amplifier's transconductance is 11 times the pair's against the replica, 235 to 323 uS in the sizing note, for 11.5 uA. `icm` drives the far plates of the two Cicm in p2, and in p1 it is held at vcmo with them, so it cannot drift while its loop is open (R11). Cicm (1.0 pF per side for the default sensor) and its switches belong to the `frontend` cell; the icmloop bench carries them as kit devices.

One CMFB loop sets the common mode of both stages. Native sensing pairs compare each output with vcmo, each device over a native diode of its own current, which halves its gm/Id and doubles its linear range. Their vcmo-side drains sit near vdda on a PMOS source and cascode (design review R10), and what the pairs leave of that source is mirrored onto a cascoded control diode that drives the first-stage loads at 1:4. The source is three times a sensing tail, so the control current, and with it the load current, can move by plus and minus 50 percent (design review R18). The bias comes from ibias through cascoded NMOS mirrors and PMOS mirrors at L = 4 um, and a start-up device lifts vbnc while the bias carries no current. The input pair, the sinks, the loads, the second stage and its loads are pairs, the bias and the CMFB's fold are mirrors, and the three quads are choppers, all from the primitives' generators. The cascodes and the CMFB's sensing devices are single devices: a cascode's mismatch is divided by its gain, and each sensing native has a diode of its own under it, which a pair's shared source cannot give.

| pin | use |
|---|---|
| `inp`, `inn` | inputs, the summing nodes, at vcmi |
| `outp`, `outn` | outputs, at vcmo; `outp` follows `inp` |
| `vcmi` | input common-mode level, the ICMFB's reference |
| `vcmo` | output common-mode level |
| `icm` | ICMFB output, to the far plates of Cicm in p2; held at vcmo with them in p1 |
| `ibias` | 1 uA sunk into the cell |
| `chop`, `chopb` | chopper phases, straight while `chop` is high |
| `cmfb` | CMFB control node, the control diode's gate |
| `cmfb_load` | gates of the first-stage loads; joined to `cmfb` outside the cell, so that a bench can open the loop there |
| `vdda`, `vss` | supply and ground |

Every bench but icmloop closes the loop through the differential output only, with a feedback factor of 1 and 2 pF on each output, and holds the input common mode at vcmi and `icm` at vcmo (design review R2, R18). icmloop puts the OTA in the integrator: Cint of 3 pF per side, 0.15 pF of Cref, 6.7 pF of `sense` swapped between the summing nodes, and the two Cicm with their switches. It opens the ICMFB at `icm` by double injection in p2, then runs clocked full-span packets (0.25 pF driven by 1.2 V, 0.3 pC) of both signs with 3 mV of ICMFB offset of each sign. The residue is the common-mode error at the end of p2 that follows the packet, over the same error with the far plates held at vcmo; the level is where the offset and the amplifier's own imbalance move the regulated mean. Its post runs the behavioural loop at N = 1024 over plus and minus 0.25 pF with the corner's residue and levels. The figures below are from `taskset -c 0,1 signoff run signoff/cdc_frontend.toml` on 2026-12-20, on the extracted layout, over the seven corners or over 40 mismatch samples at tt for psrr and offset, and the per-corner values from its runs' logs. The headroom figures come from the schematic (`tests/test_ota.py::test_headroom_rows_on_the_schematic`, run the same day), because the extraction renumbers the devices that the headroom bench probes.

| bench | figure | least | greatest |
|---|---|---|---|
| loopgain | DC loop gain (dB) | 95.1 (ff_hot) | 99.3 (tt) |
| loopgain | crossing (MHz) | 5.06 (tt_hot) | 7.61 (ss_cold) |
| loopgain | phase margin (deg) | 61.3 (ff_cold) | 86.9 (ss_cold) |
| loopgain | OTA supply current with its 1 uA reference (uA) | 52.8 (ff_hot) | 53.6 (ss_cold) |
| loopgain | output common mode at rest (V) | 0.559 (ff_hot) | 0.653 (ss_cold) |
| cmloop | common-mode crossing (MHz) | 0.62 (ss_hot) | 1.03 (ff_cold) |
| cmloop | phase margin (deg) | 59.0 (ff_hot) | 77.7 (ss_cold) |
| headroom, schematic | least Vds - Vdsat at rest (mV) | 56.1 (ff_cold) | 81.4 (ss_hot) |
| noise | input noise, 1 kHz to 1 MHz, choppers held (uV) | 40.4 (tt_cold) | 63.5 (ff_hot) |
| psrr | supply rejection at 1 kHz (dB) | 70.6 | 114.6 |
| offset | chopped offset, 3 sigma about the mean (uV) | -209 | 241 |
| offset | unchopped offset, over the samples (mV) | -7.8 | 11.3 |
| icmloop | ICMFB loop gain at 10 Hz (dB) | 20.2 (ff_hot) | 42.5 (ss_cold) |
| icmloop | ICMFB crossing (MHz) | 1.85 (ff_hot) | 5.25 (ss_cold) |
| icmloop | ICMFB phase margin (deg) | 60.1 (ff_cold) | 83.2 (ff_hot) |
| icmloop | residue at the end of p2 | 0.019 (ss_cold) | 0.035 (ff_hot) |
| icmloop | settled far plates, both offsets (V) | 0.388 (ss_cold) | 0.811 (ss_cold) |
| icmloop | far plates' spare inside 0.3 to 0.9 V (mV) | 88.5 (ss_cold) | 123.9 (tt_cold) |
| icmloop | transient peaks of the far plates (V) | 0.219 (ss_cold) | 1.087 (ss_cold) |
| icmloop | regulated level with +3 mV and -3 mV of offset (mV) | -5.0 (ff_hot, -3 mV) | 6.2 (ss_cold, +3 mV) |
| icmloop post | conversion error at N = 1024 with the residue (LSB) | 4.2 (ss_cold) | 6.6 (ff_hot) |
| icmloop post | conversion error with the level alone (LSB) | 0.5 | 0.5 |

The OTA's supply current, 52.8 to 53.6 uA with its reference on the extraction, leaves the front end with the comparator's average of under 1 uA inside the specification's 60 uA, and is up to 0.6 uA over the plan's budget of 54 uA for both at ss_cold; the ICMFB takes 11.5 uA where the plan allowed 10. The ICMFB's residue meets R14's 0.05 at every corner; the sizing note's model, 1 / (1 + T) with the amplifier's gain at the top of the far plates' swing and the settling in p2, gives 0.014 to 0.024, and `tests/test_ota.py::test_icmfb_against_the_note` holds the bench within a factor of 2 of it at ss_hot. In the behavioural loop a residue r lowers the gain by r x `sense` / C_T, because `sense` carries its share of the common-mode error into each reset on the node that took the packet: 4.2 to 6.6 LSB at the ends of the span on the extraction, against the stretch conversion row's 1 LSB (`miss:icmfb:gain_error`). The level does not matter: reset into `sense` under the swap it alternates in sign and cancels over a conversion, and the far plates stay more than 88 mV inside their swing with it.

The chopped offset misses the stretch row of plus and minus 100 uV. What the choppers leave is the mismatch of the NMOS and PMOS cascodes, which sit after the output and load choppers: a millivolt at an NMOS cascode moves the input by about 37 uV through the output conductance of the folding node. With each output 0.3 V from vcmo, the whole swing of the plan, the weak-inversion sensing pairs follow the higher output, the common mode rises at the cold corners and the second-stage loads keep only 21 mV at ss and -40 C. Mismatch also moves the output common mode at rest well outside the corner range in the table above, and at this swing it takes the DC loop gain under the specification's 60 dB at tt as well as at ss and -40 C, so the full swing is not usable. Both are listed in `signoff/pending`.

Two facts of the kit's models shape the sizes. The kit's ngspice set-up asks for HSPICE compatibility (`set ngbehavior=hsa`), which makes BSIM4 bin a multi-finger device on its finger width, and signoff and `kirlo.kit` both run that way. Without it a 4 x 2 um pfet_01v8_lvt bins as one 8 um device and carries 40 percent less current. Mirror ratios are kept as finger ratios in each family (same L and finger width), because the kit's narrow-width behaviour makes a 0.5 um finger carry a different current per micron than a 2 um one.

## OTA layout

The `ota` cell is 178.13 x 210.13 um (37,430 um2), 62 percent of the block's 60,000 um2, so the comparator, the trim array, Cint, Cref, Cicm and the switches must share the other 22,570 um2. It is drawn by `kirlo/layout/ota.py` about a vertical axis. Its differential blocks sit on the axis, stacked from the bottom up: the folding sinks, the folding-node chopper, the second stage, the input chopper, the input pair, the ICMFB's sensing pair, the first-stage loads, the load chopper, the tail mirror, the second-stage loads and Cc. Each comes from its primitive's generator and stays a subcell of `ota`. The single devices are drawn by the same array code, each in rows of at most 10 fingers that end on a dummy finger at both sides, and the schematic carries those dummies too, so `spice/ota.spice` holds them under the device's name with `_MD`. The NMOS cascode with the CMFB's tail, the PMOS cascode, and the nulling and CMFB sensing natives of the p side are three arrays whose mirror images carry the n side. The ICMFB's sinks, cascodes, replica, tail and mirror fill the right-hand side next to the sensing pair, and the CMFB's source, cascode and control diode fill the left with the bias mirrors. Every block has its own closed ring (p tap around NMOS and natives, n tap in nwell around PMOS, the input pair's and the ICMFB's wells on their own sources), and a p ring on vss surrounds the cell.

The blocks reach the full width of the cell only in the sinks, Cc and the second stage's loads, so most of the area is set by the height of the stack on the axis. The extracted devices hold 5,681 um2 of gate with the dummy fingers, mostly in the L = 4 um families, and Cc holds 1,532 um2 of capm in an 8,168 um2 array.

Cc is one array of cap_mim_m3_1 units of 6.92 um (`split_array_layout` in `kirlo/layout/caps.py`): 16 units a side in two rows, ABBA over BAAB, inside a ring of dummy units, under a grounded met5 shield and over a grounded met1 plane. A's bottom plates (CCP, to `outp`) reach their bus on the left and B's (CCN, to `outn`) on the right, and the two groups swap tracks from one channel to the next. Each top plate drops a met4 stub into a channel, A's into the channels below and above the active rows, joined by a spine on the left, and B's into the middle channel. The top plates leave on met3 buses outside the bottom-plate buses, `zp` on the left and `zn` on the right, to the nulling natives.

The blocks keep li1, met1 and met2 to themselves and bring every net out on met3 buses that fall on the routing grid, 0.8 um on both axes, where met3 runs vertically and met4 horizontally over the blocks. The pairs of nets below are routed on the left and mirrored onto the right, so that both nets of a pair have the same wiring: `inp`/`inn`, `pp`/`pn`, `fp`/`fn`, `o1p`/`o1n`, `outp`/`outn`, `gp`/`gn`, `cp`/`cn`, `lp`/`ln`, `zp`/`zn` and `tp`/`tn`. A net whose pins are their own mirror image (`chop`, `chopb`, `vcmo`) is routed on the left to the axis and mirrored. The other nets join their mirrored pins the same way first and then reach their other pins, and they pay extra for running beside a pair's wire or over a mirrored array. Each block's ring reaches the routing through a via stack at the middle of its bottom side. Every net carries its schematic name as a label on each bus and ring in the top cell, so the extraction names the inner nets too.

| port | pad |
|---|---|
| `inp`, `inn` | bottom edge, 3.2 um left and right of the axis |
| `chop`, `chopb`, `vcmo` | on the axis at the bottom edge, 1.6 um apart |
| `vdda`, `ibias` | bottom edge, 6.4 um left and right of the axis |
| `outp`, `outn` | left and right edges, level with the second stage |
| `icm`, `vcmi` | right edge, level with the ICMFB |
| `cmfb`, `cmfb_load` | side by side over the first-stage loads, 2.4 um apart, to be joined by the front end |
| `vss` | the outer ring (met1) |

Every pad but `vss` is a met4 square on a routing point.

`make centroid` judges the OTA's 13 matched subcells in `build/gds/ota.gds`, each with its own parameters and with the nets that the top cell's labels give it, and Cc by its bottom plates, 16 units on `outp` and 16 on `outn`. `make ringcheck` finds the closed guard ring round the cell and requires every gate to sit in an innermost ring of the kind that taps its body, a p ring for n gates and an n ring for p gates.

The extracted wiring capacitance of the five pairs, from `make netcaps` (`signoff extract signoff/cdc_frontend.toml ota`, then `python -m kirlo.views.netcaps`, which exits non-zero when a pair differs by more than 2 percent of its mean; `doc/ota_nets.md` is the committed copy):

| pair | first (fF) | second (fF) | mismatch |
|---|---|---|---|
| `inp` / `inn` | 35.80 | 35.78 | 0.07% |
| `pp` / `pn` | 170.07 | 170.15 | 0.05% |
| `fp` / `fn` | 24.34 | 24.32 | 0.10% |
| `o1p` / `o1n` | 36.04 | 35.51 | 1.50% |
| `outp` / `outn` | 333.95 | 336.80 | 0.85% |

The top cell's wiring of each pair is an exact mirror image (`tests/test_layout.py::test_halves_see_the_same_wiring`). What differs comes from inside the blocks. The ICMFB's sensing pair was first drawn interdigitated in one row, which stacked both gate tracks on one side and left `inp` 1.05 fF above `inn`. Drawn common-centroid it leaves 0.02 fF. The sinks' folded rows put 71 fF between `pp` and `pn`, and those two nets' wiring costs the loop about 5 degrees of phase margin at ff_cold.

On the extracted netlist `signoff run` finds every OTA row met but the two that the headroom bench measures (`taskset -c 0,1 signoff run signoff/cdc_frontend.toml`, run 2026-12-20; the schematic column is the run of 2026-12-19). The worst corner of each:

| row | on the layout | on the schematic |
|---|---|---|
| DC loop gain | 95.1 dB (ff_hot) | 95.2 dB (ff_hot) |
| crossing | 5.06 MHz (tt_hot) | 5.53 MHz (tt_hot) |
| phase margin | 61.3 deg (ff_cold) | 70.3 deg (ff_cold) |
| CMFB phase margin | 59.0 deg (ff_hot) | 68.7 deg (ff_hot) |
| OTA supply current | 53.6 uA (ss_cold) | 54.2 uA (ss_cold) |
| ICMFB residue | 0.035 (ff_hot) | 0.037 (ff_hot) |
| ICMFB phase margin | 60.1 deg (ff_cold) | 75.3 deg (ff_cold) |
| far plates' spare | 88.5 mV (ss_cold) | 104.7 mV (ff_hot) |

The wiring costs the loops 9 to 15 degrees, mostly on the folding nodes and on the inner nodes of the CMFB and the ICMFB (`x`, `y`, `cmfb`, `ib`, `ig`, `it`), which is why those blocks sit next to the devices they serve. The headroom bench reads each device's Vds and Vdsat by its schematic name (`@m.xdut.xref_mr...`), and signoff numbers the extracted devices afresh, so ota_headroom and ota_headroom_state give no value on the layout. They stay in `signoff/pending` as tool rows, and `tests/test_ota.py::test_headroom_rows_on_the_schematic` holds the schematic to both at the seven corners in their place. The extraction carries no wiring resistance, so the schematic's operating points are the layout's to within the devices' own parasitics. The OTA's supply current is now read by loopgain, which prints it at rest. The chopped offset, a stretch row, spans -209 to 241 uV over 40 samples on the layout.

The planted fault that halves Cc on both sides (`tests/faults/comp_cap_halved.patch`) takes the phase margin on the extraction to 35.6 degrees at ff_cold, and five of the seven corners fall under the row's 55.

## Comparator

The `comparator` cell decides the sign of the integrator's output when `latch` rises at the start of p1. It is a StrongArm latch with an NMOS input pair, followed on each side by two inverters and then by an SR latch of two NAND gates that holds `dout` and `doutb` until the next decision. While `latch` is low, four PMOS switches hold both latch nodes (`op`, `on`) and both drains of the input pair (`dp`, `dn`) at vdda and the NMOS tail is off, so no node keeps charge from the previous decision. When `latch` rises, the pair discharges `dp` and `dn`, the side with the higher input faster, and the cross-coupled NMOS and PMOS pairs regenerate. `op` falls when `inp` is above `inn`, and that sets `dout` high. Once the latch has decided, every path from vdda to vss holds an off device, so the cell draws only leakage in either state of `latch`. `kirlo/circuits/comparator.py` builds it from the pair generator and single devices with end dummies, as the OTA is built.

The inverters keep the NAND gates off the latch nodes. A NAND gate loads its input differently in each of its two states, and with the gates on `op` and `on` directly the sign flipped at +0.6 mV on a rising input and at -0.6 mV on a falling one at tt. With the inverters both directions flip at the same point.

| device | kit device | W/L (um) | fingers | drawn as |
|---|---|---|---|---|
| input pair | nfet_01v8_lvt | 50 / 1 each | 8 each | interdigitated, AABBBBAA, source track between the drains' tracks |
| tail | nfet_01v8_lvt | 2 / 0.5 | 2 | single device |
| NMOS latch pair, each on its own input drain | nfet_01v8_lvt | 1.68 / 0.5 each | 4 each | common centroid, AB over BA |
| PMOS latch pair | pfet_01v8_lvt | 1.68 / 1 each | 4 each | interdigitated, source track between the drains' tracks |
| precharge switches | pfet_01v8_lvt | 0.42 / 1 | 1 | single devices |
| inverters and NAND gates | nfet_01v8_lvt, pfet_01v8_lvt | 0.42 / 0.35, 0.42 / 1 | 1 | single devices |

`kirlo.design.comparator` sizes the input pair from the kit's threshold mismatch of nfet_01v8_lvt, the model parameter `sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt` of 5.456 mV um, which each device adds over sqrt(W L). Two devices of 50 / 1 um differ by 1.09 mV at one sigma, and 40 mismatch samples of the whole cell at tt gave 1.13 mV about a mean of -0.11 mV on the schematic and 0.94 mV about 0.30 mV on the extraction. The length of 1 um keeps the kickback small and puts the threshold at ss_cold at 0.56 V, where 0.35 um gives 0.62 V and leaves the pair in weak inversion at vcmo. The pair's channel is most of the charge that a decision takes from vdda, about 2.6 fC per micron of each device's width, so that charge grows as 1 / sigma^2 and every other device is kept small. Every PMOS is 1 um long because pfet_01v8_lvt leaks 0.68 uA per micron of width at 0.35 um at ff_hot and 19 nA at 1 um, and four to eight of them hold vdda across them in either state of `latch`.

The table below comes from one-off ngspice runs of 2026-12-20, made while sizing with decks that are not in the repository (the kit header of `kirlo.kit`, one thread, at each corner named), with 1 mV between the inputs, each input behind 5 kOhm and 2 pF, and `latch` at 1 MHz with 450 ns high. The decision time runs from `latch` rising to `dout` or `doutb` crossing half of vdda, the charge is vdda's over one cycle, and the kickback is the peak-to-peak disturbance of one input (common mode) and of the difference during p1. The supply current is vdda's with `latch` held low and held high. The sign-off figures come from the comparator and kickback benches on the extraction, and `doc/comparator.md` gives them with the hand checks of the offset and the decision time.

| figure | schematic | extraction |
|---|---|---|
| decision time with 1 mV (ns) | 4.6 (ff_cold) to 7.9 (ss_cold) | 9.7 (ff_hot) to 19.9 (ss_cold) |
| charge per decision (pC) | 0.27 (ss_cold) to 0.47 (ff_hot) | 0.45 (ss_cold) to 0.67 (ff_hot) |
| kickback on one input, peak to peak (mV) | 31 (ss_cold) to 62 (ff_hot) | 28 (ss_cold) to 57 (ff_hot) |
| kickback on the difference, peak to peak (mV) | 3.6 (ss_cold) to 4.1 (ff_hot) | 2.1 (ss_cold) to 3.4 (ff_hot) |
| supply current, `latch` low and high (nA) | 0.07 and 0.09 (tt), 32 and 78 (ff_hot) | 0.12 and 0.10 (tt), 34 and 84 (ff_hot) |
| offset without mismatch, tt (mV) | -0.17 | 0.42 |

At ff_hot the extraction's charge and leakage add up to 0.73 uA at 1 MHz. `tests/test_comparator.py` runs the schematic at tt and requires the right sign for plus and minus 1 mV and under 3 nA of supply current with `latch` held low and held high.

## Comparator layout

The `comparator` cell is 46.93 x 55.73 um (2,615 um2) and is drawn by `kirlo/layout/comparator.py` with the OTA's block assembly (`kirlo/layout/block.py`). On the axis sit, from the bottom up, the tail, the input pair, the NMOS latch pair and the PMOS latch pair, each a subcell. The p side's precharge switches, the NMOS of its inverters and NAND gate, and their PMOS are three arrays of single devices whose mirror images carry the n side. The switches sit beside the NMOS latch pair, the NMOS logic beside the PMOS latch pair and the PMOS logic above it. Every block has its own closed ring and a p ring on vss surrounds the cell.

| port | pad |
|---|---|
| `latch` | on the axis at the bottom edge |
| `inp`, `inn` | bottom edge, 3.2 um left and right of the axis |
| `vdda` | bottom edge, 6.4 um left of the axis |
| `dout`, `doutb` | bottom edge, 9.6 um left and right of the axis |
| `vss` | the outer ring (met1) |

Every pad but `vss` is a met4 square on a routing point.

`inp`/`inn`, `dp`/`dn`, `op`/`on`, `bp`/`bn`, `cp`/`cn` and `sp`/`sn` are routed on the left and mirrored. The latch pairs are cross-coupled inside their subcells, so `op` and `on` stay on their own sides. `dout` and `doutb` cross the axis in the SR latch and are routed plainly. The NMOS latch pair is drawn common centroid, because each of its devices sits on its own source: in one interdigitated row the outer device brings twice the source diffusion of the inner one onto its node, which gave 0.7 mV of offset on the schematic. The input pair and the PMOS latch pair keep one interdigitated row each, with the shared source's track drawn between the two drains' tracks. Side by side, the drain beside the source's track took 3 fF more from the tail on the extraction and the offset moved by 0.6 mV. What is left between `dp` and `dn`, 0.7 fF, comes mostly from `dp`'s track lying outermost, next to the pair's ring, and the extraction's offset without mismatch is 0.42 mV against the schematic's -0.17 mV.

The extracted wiring capacitance of the mirrored pairs, from `signoff extract signoff/cdc_frontend.toml comparator`:

| pair | first (fF) | second (fF) |
|---|---|---|
| `inp` / `inn` | 17.77 | 16.47 |
| `dp` / `dn` | 22.26 | 21.53 |
| `op` / `on` | 27.42 | 27.94 |
| `bp` / `bn` | 9.01 | 9.01 |
| `cp` / `cn` | 9.14 | 9.14 |

`make centroid` judges the comparator's three pairs in `build/gds/comparator.gds` with the nets that the top cell's labels give them, and `make ringcheck` finds the outer ring closed, with every gate inside a ring that taps its body.

## Trim array

The `trim_array` cell cancels the sensor's nominal capacitance on `sense`. Its five binary bits are 1, 2, 4, 8 and 16 units of Cu (100 fF for the default sensor) under one common top plate on `sense`. Its three C-2C bits hang off the binary array through a bridge of 2 Cu, with a shunt of Cu for each bit, series capacitors of 2 Cu and a termination, so the LSB is Cu / 8 and the range 255 LSB. Bit k's bottom plates are driven from vddd with `trimk` and not `exc`, by a NAND gate and an inverter, so a selected bit steps against the excitation and an unselected one stays at vss. The C-2C inner nodes, `n0` at the termination to `n2` at the bridge, are reset to vcmo in p1, each through a lone nfet_01v8_lvt with its gate on `p1` (design review R4, R20). The middle node steps 0.71 V from vcmo, and in the sweep below it runs from -0.10 to 1.32 V, where the switch stays off with its gate at 0 V.

`kirlo.design.trim` sizes the plates from the kit's nominal cap_mim_m3_1 model: the unit and the shunts 6.91 um square (100.04 fF), the series capacitors and the bridge 9.84 um (twice the unit within 0.1 percent), and the termination one unit less the 7.5 fF that the extraction puts on `n0` (6.64 um). `TrimArrayParams` refuses any split of the trim bits but 5 + 3, a reset that is not one nfet_01v8_lvt finger, binary groups other than 1 to 16, and gates whose NAND and inverter fingers differ, because each bit's NAND gate and inverter share one row of each polarity.

The cell is drawn by `kirlo/layout/trim.py` with the block assembly of the OTA. The binary bits are the `cap_array` generator's array with its plane, dummies and shield, at the bottom. The C-2C capacitors sit in one row over it, from the bridge on the left to the termination, with no plane under them and no shield over them (design review R5). The bridge's bottom plate is on `sense`, each series capacitor's bottom plate is on its LSB end and is joined on met4 under the row to the next shunt's top plate, and each inner node leaves the row upwards on met4 to a reset switch of its own, drawn straight over it. The gate rows stand in one column left of the binary array, where its buses are, a routing channel away from it. `sense` and the inner nodes are routed before the other nets, which pay for a track beside them, because a drive next to one of them adds to its bit's weight. The cell is 127.73 x 125.33 um (16,008 um2), so with the OTA and the comparator it takes 56,053 of the block's 60,000 um2. `make centroid` judges the binary array in place with the nets that the top cell's labels give it, and `make ringcheck` finds the outer ring and every block's ring closed.

`make trimcaps` extracts the cell with `signoff extract` and writes `doc/trim_caps.md`. Magic puts a wiring capacitor between the two plates of each MIM, about 0.1 fF per um2 of plate, which only scales that capacitor, so it is taken off in proportion to the plate's area, read from the binary array's single unit. What is left on each inner node must stay under the sizing's 8 fF, and `n0`'s must be within 1 fF of the 7.5 fF that the termination was sized for.

| node | parasitic (fF) |
|---|---|
| `n0` | 7.37 |
| `n1` | 7.58 |
| `n2` | 5.15 |

Most of `n1`'s is the bottom plate of the series capacitor from `n2`, and about 1 fF on every node is its reset switch's. A switch 1 um wide put `n0` and `n1` at 8.0 and 8.1 fF, so it is 0.42 um wide.

### Trim sweep

The `trimsweep` bench walks all 256 codes in one 261 us transient on the extracted cell, with `p1` and the excitation at 1 MHz. `sense` is held at vcmi by an ideal source whose charge in each p2 is integrated. The code changes with every cycle and `exc` steps up in odd cycles and down in even ones, so even codes see the excitation rise and odd codes see it fall, and at the end codes 7, 6, 255 and 8 are repeated with the other step. Each code's capacitance is its charge over 1.2 V. The post, `benches/trimsweep_dnl.py`, fits the LSB between codes 0 and 255 and prints the DNL, the INL, the LSB, the largest difference between the two steps at the repeated codes, and the three C-2C weights against a nodal solve of the capacitors of the netlist that was simulated. Because the two step directions alternate along the walk, any difference between them shows in the DNL too.

From `taskset -c 0,1 signoff run signoff/cdc_frontend.toml` on the extraction at the seven corners, run on 2026-12-20 (an earlier `signoff sim signoff/cdc_frontend.toml trimsweep` of the same tree gave the same figures):

| figure | tt | worst | row |
|---|---|---|---|
| DNL (LSB) | 0.061 | 0.067 (ff_cold) | `trim_dnl`, at most 0.5 |
| INL (LSB) | 0.071 | 0.078 (ff_hot) | |
| LSB (fF) | 13.04 | 11.36 (ff_hot) to 14.85 (ss) | |
| step directions at codes 6, 7, 8, 255 (LSB) | 0.004 | 0.017 (ff_hot), 0.002 at ss_cold | `trim_polarity`, at most 0.1 |
| C-2C weights against the nodal solve (%) | 0.077 | | `trim_ladder`, at most 0.15, tt only |
| C-2C weights, eighths of the binary unit | 1.04, 1.98, 3.96 | | |
| middle node left above vcmo at the end of p1 (mV) | 131 | 638 (ss_cold) | listed miss |

The C-2C weights depart from 1, 2 and 4 by up to 4 percent: the inner nodes' parasitics take the weights down and the wiring from each bit's drive to `sense` (1.0 fF from `b0`, 0.6 fF from `b1` and `b2`) adds to them. The nodal solve of the extracted capacitors, which counts both, agrees with the sweep within 0.08 percent at tt. A factor of 2 in any inner node's parasitic of 2 fF or more moves that agreement by 0.5 percent or more (`tests/test_trimsweep.py::test_inner_parasitic_in_the_netlist_only`), so the row `trim_ladder` would catch it. At the other corners the kit's model moves the area and perimeter parts of the plates by different shares, and the solve, which takes the nominal model, differs by up to 1.2 percent, so the row is held at tt only.

The reset does not bring a node down to vcmo after a rising step except at the hot corners: with the node above vcmo the switch's source is on vcmo, and its gate has 0.6 V over it less the body effect. At the end of p1 the middle node is still 131 mV above vcmo at tt and 638 mV at ss_cold. The node floats in p2 whatever its start, so no charge is lost (the two steps agree within 0.017 LSB at every corner), and the switch conducts hard from below, so the node never goes under vcmo - 0.71 V. The plan's reset to vcmo is not met there, and it is listed as `miss:trim:reset_from_above` with `tests/test_trimsweep.py::test_reset_settles_at_ss_cold` (expected to fail) beside `test_reset_settles_at_ff_hot`, which runs the first twelve cycles of the walk on the schematic.

The planted fault `tests/faults/trim_unit_double.patch` draws one unit of bit 7 over its own place and the dummy's beside it, 15.42 um wide where the schematic has 6.91, which is 2.24 units. LVS of `trim_array` must fail on its size. The unit adds about 10 LSB to every code from 128 up, and in the run above the fault's sweep gave a DNL of 9.12 to 9.28 LSB at the seven corners, at code 128 at tt. Both fault entries failed as they must. A unit drawn at twice the area would add 8 LSB, which the fit of the LSB between codes 0 and 255 brings down to 7.7 to 7.8 LSB of DNL whichever unit it is, under the 8 LSB that the fault must move, so the fault's unit spans two places.

## Design study

The block's sizing is code that can be rerun for another sensor. `sensors/default.toml` describes the default sensor (2.0 pF nominal, 0.5 pF span, 1 MHz, N = 1024, 1.5 pF on the sense pin), and `python -m kirlo.design.sizing --sensor FILE` derives Cref, the trim unit and C-2C section, Cint, the ICMFB capacitors, the OTA's load in p2 and its crossing target, and the OTA's devices, currents and Cc from it. It prints the current budget, the headroom of every saturated device at the seven corners, the crossing at the slowest corner, the output pole against the crossing, the integrator step, the settling in p2, the kT/C noise against the LSB, the output common-mode loop's crossing against its extra poles, the phase margin with Cc as sized and halved, the OTA's thermal noise, and the ICMFB's transconductance, gain, time constant and residue in p2. A sensor whose budgets do not close (60 uA for the OTA and comparator, say) is refused with the figures and a non-zero exit. `make sizing` writes the same note, and `doc/sizing.md` is the committed copy for the default sensor.

| module | content |
|---|---|
| `kirlo/design/resolution.py` | resolution of an incremental loop of any order (10 bits first order, 19 bits second order at N = 1024), checked against brute-force simulations of ideal loops |
| `kirlo/design/gmid.py` | gm/Id, current density, gds (at 0.3 and 0.45 V of Vds) and Vdsat of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at the seven corners, swept with ngspice into `kirlo/design/tables` (`make tables`); CI re-simulates one point of each table |
| `kirlo/design/sizing.py` | the hand sizing, the OTA's parameters (`ota_params`) and the design note |
| `kirlo/design/comparator.py` | the comparator's parameters (`comparator_params`), its input pair from the kit's mismatch coefficient |
| `kirlo/design/trim.py` | the trim array's parameters (`trim_params`), plate sides from the kit's MIM model, the C-2C weights by a nodal solve of any set of capacitors, and the inner nodes' parasitics from an extraction |
| `kirlo/design/modulator.py` | the behavioural first-order incremental loop in the charge domain: sense and summing-node capacitances, the swap, the ICMFB with finite gain, its settling residue, its output's swing and its capacitors planned or switched, finite OTA gain and settling residue, the C-2C weights and the comparator offset |
| `kirlo/kit.py` | the kit's model files of each corner, included directly for fast ngspice starts |

## Own checks

`make centroid` reads every matched cell's GDS: it extracts the MOS fingers with their gate, source and drain nets (or the MIM units with their bottom-plate nets), groups them, and requires each group's centroid on the centre of the active devices within half the grid. It also requires equal gate area where the groups are meant to be equal (pairs, chopper switches), the expected unit count of each capacitor group, dummies at every row end, dummy rows above and below a common-centroid MOS array with a finger over every finger of the active row next to them, and a ring of dummy units around a capacitor array. In a capacitor array, every unit, active or dummy, must have the same capm area, the grounded met1 plane must lie under the whole bottom plate of every unit whose group has its `plane` flag set and under no unit of any other group, and met5 must cover the capm of every active unit. `make ringcheck` reads every catalogued cell's GDS and proves that its tap ring is one closed loop on tap, implant, li1 and met1, contacted along its whole length, with every diffusion, gate, well and capacitor inside its hole. A planted fault in `tests/faults` leaves a ring segment out of the generator, and `signoff run` requires `make ringcheck` to fail on it.

## Layout of the repository

| folder | content |
|---|---|
| `kirlo/tech.py` | SKY130 layer numbers and the rule values that the drawing code uses |
| `kirlo/params.py` | parameter classes, which refuse values outside the kit or the project's rules |
| `kirlo/circuits/`, `kirlo/netlist.py` | netlist descriptions of the primitives, the OTA, the comparator and the trim array, and their SPICE through Hdl21 or plain |
| `kirlo/patterns.py` | placement patterns: the order of units and fingers along each row |
| `kirlo/layout/` | devices, taps and rings, the array router, the pair, mirror, chopper and ring generators, and the block assembly of the OTA, the comparator and the trim array |
| `kirlo/views/` | LEF abstracts, the capacitor array report, the OTA's net pairs and the trim array's inner nodes from the extraction |
| `kirlo/checks/` | common-centroid check (`make centroid`) and guard-ring check (`make ringcheck`), both read from the GDS |
| `kirlo/catalog.py` | the catalogued cells |
| `kirlo/design/`, `sensors/` | the design study and the sensor descriptions |
| `spice/`, `lef/` | committed views, equal to the rebuilt ones (`make update` renews them) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `benches/` | the benches that `signoff run` simulates, one ngspice deck each, and the posts of icmloop and trimsweep |
| `benches/review/` | short stand-in decks behind the design review's cases |
| `doc/` | design review table, capacitor array report, OTA net-pair capacitances, trim inner-node capacitances, comparator note, sizing note, sign-off time budget |
| `tests/` | pytest, with own inputs in `tests/cases` and planted faults in `tests/faults` |
