Design review
=============

Two reviews of the plan have been written so far, and this table is how we keep track of what they found.
Each row gives the case that would fail, how much it matters, what changed in kirlo architecture because of it, and the bench or test that will show the fault if it ever comes back.
Rows R1 to R10 come from "Design review of the plan", rows R11 to R13 from a second review of the plan filed as issue 7, and rows R14 to R21 from the later reviews and probes in "Design review of the plan", section Later reviews.

Steps 1 to 8 of the order of work in kirlo architecture are built: devices, rings, pairs, mirrors, chopper quads, the unit-capacitor array, the design study, the OTA with its ICMFB, the comparator and the trim array, each with its benches run by signoff on its extraction. The remaining covering benches belong to the front end and the conversion (steps 9 and 10).
Each such row names the part and its step, and says where it is not written yet.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 27 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A packet lands on one summing node. If nothing holds the summing-node common mode, only 0.54 to 0.70 of the packet reaches Cint (ideal OTA, 5.5 pF on ``sense``, 3 pF Cint). The rest stays on ``sense`` and is cleared at the next reset, and because that share depends on Cx and on pad capacitance the transfer bows by 3 to 4 LSB at 10 bits.
     - high
     - An ICMFB holds both summing nodes at vcmi during p2 through two matched capacitors, so it puts no DC current into them. The behavioural model carries the node capacitances and the ICMFB's finite gain. R11 shows that these capacitors must be switched.
     - The behavioural sweep over plus and minus 0.25 pF with and without the ICMFB (step 4): ``tests/test_modulator.py::test_transfer_without_icmfb`` fits a slope of 0.70 without it, and ``test_ideal_loop_within_half_lsb`` holds 0.5 LSB with it. ``tests/test_sizing.py::test_sized_loop_with_switched_icmfb`` runs the loop with the sized capacitors. icmloop (``signoff run signoff/cdc_frontend.toml``, run 2026-12-19 on the schematic of ``ota``) leaves 0.019 to 0.037 of the common-mode error at the end of p2 at the seven corners, and its post runs the behavioural loop with each corner's residue: 4.2 to 7.2 LSB at the ends of the span at N = 1024, all of it gain, because ``sense`` carries residue x ``sense`` / C_T of the packet into each reset (``tests/test_modulator.py::test_icmfb_residue_gain_by_hand``; listed as ``miss:icmfb:gain_error`` against the stretch conversion row). conv32 at both ends of the span (frontend, step 10, not written yet).
   * - R2
     - An OTA bench closed in plain unity feedback sits its inputs at vcmo = 0.6 V. At ss and -40 C the pair's source would need 1.29 V, the tail gives only 2.8 to 6.9 uA, and the unity-gain frequency reads 2.5 MHz, a failure the integrator never has. At ff and 125 C the same bench would hide R3.
     - high
     - Every OTA bench closes its loop through an ideal DC shift of vcmo - vcmi, with a feedback factor of 1 and 2 pF per side, so the pair runs at vcmi as in the integrator.
     - The headroom bench prints an input common mode of 0.25 V and a tail current of 7.78 to 8.23 uA at all seven corners, and loopgain crosses at 6.82 MHz at ss_cold and 5.71 MHz at ff_hot (``signoff sim signoff/cdc_frontend.toml BENCH --schematic``, run 2026-12-19 on the schematic of ``ota``). Every OTA bench feeds back only the differential output (R18).
   * - R3
     - A simple PMOS pair with its drains on the second-stage gates keeps only 0.08 to 0.17 V across it at ff and 125 C (source 0.68 V, drain 0.51 V). Its gm/gds drops to 2 to 8 and the OTA reaches 45 to 51 dB. No single vcmi serves both ss, -40 C and ff, 125 C.
     - high
     - Folded-cascode first stage, whose folding nodes sit near 0.2 V at every corner.
     - At the sizing level (step 4), ``tests/test_sizing.py::test_headroom_at_every_corner`` requires 50 mV of Vds - Vdsat on every saturated device of the folded cascode at all seven corners, and ``test_tail_headroom_against_one_device`` holds the tail's figure at ss and -40 C against an ngspice run. On the circuit, loopgain gives 95.3 dB at ff_hot and the headroom bench a least Vds - Vdsat of 55.9 mV (ff_cold), with the pair at 129 mV at ff_hot (``signoff sim signoff/cdc_frontend.toml BENCH --schematic``, run 2026-12-19 on the schematic of ``ota``). The own row ota_headroom holds 50 mV.
   * - R4
     - With the C-2C inner nodes reset to vcmi, a falling step of the three C-2C bits pulls the middle node to -0.41 V. The reset switch that should be off then conducts and loses up to 16 fC (1.06 LSB) in 450 ns at ff and 125 C, on down-steps only.
     - high
     - The inner nodes are reset to vcmo. The 0.71 V step then stays at least 0.11 V inside both rails in either direction.
     - trimsweep (``signoff sim signoff/cdc_frontend.toml trimsweep`` on the extracted trim_array at the seven corners, run 2026-12-20): one 261 us transient with 1.2 V steps of both directions, even codes stepping up and odd codes down, and codes 6, 7, 8 and 255 repeated with the other step. They agree within 0.017 LSB at ff_hot and 0.002 LSB at ss_cold, under the own row ``trim_polarity`` of 0.1 LSB at every corner. The middle node runs from -0.10 to 1.32 V.
   * - R5
     - A ground plane under the array adds about 12 fF of met3-to-met2 capacitance to each inner C-2C node. Every step from code 8k - 1 to 8k then carries 0.49 to 0.70 LSB of DNL at the capacitance corners.
     - high
     - No plane under the C-2C units or their inner routes. The bridge's bottom plate is on ``sense`` and the series capacitors' bottom plates face the LSB end. The sizing code allows at most 8 fF per inner node and sizes the termination from extraction.
     - The cap_array generator takes a plane flag per group and cuts the met1 plane under a group without one, with its units and tracks (step 3, ``tests/test_layout.py::test_cap_array_plane_follows_groups``). In trim_array the C-2C row has no plane and no shield (``tests/test_trim.py`` checks that no li1, met1 or met2 lies under its capm and no met5 over it), and ``make trimcaps`` holds each inner node under 8 fF on the extraction (7.37, 7.58 and 5.15 fF) and ``n0`` within 1 fF of the 7.5 fF the termination was sized for. trimsweep dnl_lsb on the extraction (``signoff sim``, 2026-12-20): 0.067 LSB at ff_cold, 0.065 at ff_hot, 0.055 at ss_hot, at most 0.067 at the seven corners. The sweep's C-2C weights against the nodal solve of the extracted capacitors in ``kirlo.design.trim`` (own row ``trim_ladder``, 0.15 percent at tt): 0.077 percent.
   * - R6
     - The plan first took gm/Id = 20 for the input pair. The kit gives 12.5 to 16.9 for pfet_01v8_lvt at L = 1 um, and at ss, 125 C with the cap-high Cc of 2.24 pF the crossing falls to 3.94 MHz, under the specification's limit of 4 MHz.
     - high
     - Sizing uses gm/Id tables measured per corner with ngspice. The crossing must reach 5 MHz at the worst corner, and the output pole must stay at least 1.5 times above it at ff and -40 C.
     - The gm/Id tables at all seven corners (step 4, ``python -m kirlo.design.gmid --check`` re-simulates one point of each in CI). Sizing puts the crossing at 5.01 MHz at ss_hot, and ``tests/test_sizing.py::test_crossing_against_one_device`` holds it against an ngspice run of the input device. loopgain ugf_mhz at ss_hot (ota, step 5, not written yet).
   * - R7
     - CI time did not close on two cores. The first count was about 211 ngspice starts at 6 s of model loading (21 CPU-minutes) and a 256-code alterparam sweep at 0.49 s a code, 113 CPU-minutes in all. signoff's decks include the model files directly and start in 0.3 s, which brings loading down to about one CPU-minute, but the per-code sweep cost is real.
     - high
     - Every sweep walks its points inside one transient. The 40-sample trim DNL stretch row was dropped, because mismatch adds about 0.09 LSB of DNL at 3 sigma by calculation. Each bench's time on two cores is recorded.
     - ``taskset -c 0,1 signoff run``, with one line per bench in the CI time budget note and a total under 40 minutes. Lines are added as benches arrive (the first OTA benches in step 5), and the total can only be checked once every bench exists (step 9, not reached yet). The trim sweep walks all 256 codes, with both step directions and four repeated codes, in one 261 us transient at each corner. With the trim array, its bench and its two faults, ``taskset -c 0,1 signoff run signoff/cdc_frontend.toml`` took 33.7 minutes on 2026-12-20, the sweep 108 s of it.
   * - R8
     - An output chopper of native nfet_03v3_nvt at 0.51 V with its gate at 0 V leaks 0.14 uS per um at ff and 125 C, which takes 4.3 dB off the first stage.
     - medium
     - The output chopper moves to the folding nodes near 0.2 V, where nfet_01v8_lvt switches turn off hard.
     - loopgain gives 95.3 dB at ff_hot with the nfet_01v8_lvt quad at the folding nodes, as in the OTA's netlist (``signoff sim signoff/cdc_frontend.toml BENCH --schematic``, run 2026-12-19 on the schematic of ``ota``). The quad itself is the catalogued cell ``chopper`` (step 2), signed off in DRC, LVS and extraction.
   * - R9
     - The reset shorted the outputs through an LVT switch at 0.6 V. With the OTA open in differential mode, its offset pushes the whole second-stage current through 10.6 kOhm at tt, leaving 0.13 V on Cint (about one count), or through 162 kOhm at ss and -40 C, where the outputs rail.
     - medium
     - The output short is a native nfet_03v3_nvt of about 10/0.5 um, with under 5 mV across it at 12 uA at ff and 125 C.
     - A reset bench at ss_cold and ff_hot with a 5 mV offset source, printing the differential output when rst releases (frontend, step 9, not written yet). This bench is still missing from the bench list in kirlo architecture, section Benches and rows. A probe of the kickback deck on 2026-12-20 released the extracted OTA from shorted outputs, with its summing nodes 2.5 mV apart, into the p1 hold, and at ss_cold both outputs ran to vdda within 1 us, with or without the comparator, while the schematic and the other corners settled (``miss:ota:reset_release``). The signed-off kickback bench starts the OTA from DC servos instead.
   * - R10
     - Native CMFB sensing pairs that drive the load gates directly have a Vds of -0.13 V at ff and 125 C, so the common-mode loop has no gain there. The kit models the native device only for L from 0.5 to 0.908 um.
     - medium
     - PMOS cascode branches hold the native drains near vdda and the difference current is mirrored onto the control node. The parameter class rejects a native L outside 0.5 to 0.9 um.
     - ``tests/test_params.py::test_native_length_range`` (step 1), ``test_cascode_native_length`` and ``test_chopper_native_length`` (step 2), each refusing a native L of 1 um with the allowed range in the message. cmloop gives 83.8 degrees at ff_hot and 90.1 degrees at ss_cold, and the headroom bench keeps the native sensing devices 188 mV or more above Vdsat at every corner, their vcmo-side drains on a PMOS source and cascode (``signoff sim signoff/cdc_frontend.toml BENCH --schematic``, run 2026-12-19 on the schematic of ``ota``).
   * - R11
     - The ICMFB capacitors (about 0.35 pF per side, what is left of the 6 pF summing-node total) are never reset, while every p1 resets ``sense`` and the reference top plates to vcmi. If the replica regulates above vcmi, each p2 takes (5.5 + 0.3) pF times that offset from the summing nodes and only the far plates can give it back. A high-gain ICMFB therefore walks its far plates to the rail and then drops part of the packet on alternate cycles. With a 3 mV replica offset the stand-in loses 16.3 to 16.6 fC per cycle (23 to 24 LSB at N = 1024) for a dC of 0.1 pF or more in either direction, with the sign of dC.
     - high
     - Switch the ICMFB capacitors as well. Both plates are reset in p1 (the summing side to vcmi, the far plate to a mid level) and joined in p2, so the loop can deliver its charge afresh every cycle. They are sized for the full-span packet plus the offset, and the stand-in shows 0.35 pF is too small for that. This changes the plan and the ota cell, whose ICMFB output ``icm`` is held at vcmo with the far plates in p1 (step 5b), and the behavioural model, which carries both forms (step 4, ``tests/test_modulator.py::test_planned_icmfb_caps_walk_with_replica_offset``). Sizing made them 500 fF per side for the packet and a 3 mV offset, R19 raised them to 750 fF, and step 5b to 1.0 pF.
     - ``ngspice -b benches/review/summing_node_charge.spice``, run 2026-12-19 with ideal elements (no process corner). icmloop with 3 mV of ICMFB offset of each sign (``signoff run signoff/cdc_frontend.toml``, run 2026-12-19 on the schematic of ``ota``): the switched far plates settle between 0.405 and 0.790 V at the seven corners, at least 104.7 mV inside the output's 0.3 to 0.9 V (row icmfb_far_spare), and the regulated level moves to -5.9 to 7.1 mV. Its post resets that level into ``sense`` in the behavioural loop, where it cancels under the swap (0.5 LSB, the ideal loop's, at every corner; ``tests/test_modulator.py::test_switched_icmfb_cancels_a_constant_level``). The replica offset and far-plate range in the behavioural model (step 4, ``test_planned_icmfb_caps_walk_with_replica_offset``: 22 to 24 LSB planned, 0.77 LSB switched). miss:review:icmfb_drift is dropped.
   * - R12
     - Only the inputs and the folding nodes are chopped, so the PMOS load current sources (4/2 um at 4 uA) come after the output chopper and their mismatch becomes a fixed input offset of gm_load / gm1 times their threshold difference. That ratio is 0.39 at tt and 27 C. The kit's mismatch figure for pfet_01v8_lvt gives 5.4 mV sigma for a 4/2 pair, about 6.3 mV at the input at 3 sigma, against the specification's limit of 100 uV. In the converter this offset adds in even and odd cycles alike, 1.13 fC per cycle (1.6 LSB) for 0.39 mV.
     - medium
     - A PMOS chopper quad between the load current sources and their cascodes, with the folding sinks kept on the input-pair side of the NMOS quad. The chopper primitive takes pfet_01v8_lvt for this, catalogued as ``chopper_p`` (step 2). The OTA that uses it is not built yet (step 5).
     - ``ngspice -b benches/review/load_gm.spice``, run 2026-12-19 at tt and 27 C, and the offset rows of ``ngspice -b benches/review/summing_node_charge.spice``, run 2026-12-19 with ideal elements. The OTA now carries the PMOS quad between its loads and their cascodes. ``signoff sim signoff/cdc_frontend.toml offset --schematic --corner tt --samples 40``, run 2026-12-19, gives an unchopped offset of sigma 3.35 mV and a chopped one of sigma 64 uV. The chopped figure still misses the stretch row of 100 uV at 3 sigma, for another cause: the NMOS and PMOS cascodes after the choppers (``miss:ota:chopped_offset``).
   * - R13
     - One count at N = 32 is 18.75 fF of dC, which is 32 LSB at N = 1024. A loss the model does not carry (switch injection, ICMFB settling) of 7 fC per cycle costs 10 LSB at N = 1024 but moves the N = 32 count by only 0.31, so a count comparison in conv32 passes a circuit that fails the conversion row by ten times.
     - medium
     - conv32 also compares the integrator charge after 32 cycles, with the reference packets of any differing decisions added back, within 32 x 0.70 fC = 22.5 fC (7.5 mV differential) at several dC. Reading that charge at two cycle counts as well would separate a per-cycle loss from one-off charge such as the rst release (frontend, step 10, not written yet).
     - ``python3 benches/review/conv32_resolution.py``, run 2026-12-19 (arithmetic only, no corner).
   * - R14
     - An ICMFB at 3 uA settles with C_rest / gm = 11.8 pF / 37 uS = 320 ns and leaves 24 percent of the common-mode error at the end of p2 at ss and 125 C. Its loop gain is 0.078 x 38 = 3. Together 37 percent of the error stays, and the transfer bows by about 3 LSB at N = 1024, against 4.8 LSB with no ICMFB at all.
     - high
     - The ICMFB is sized from C_rest / gm and the feedback factor 2 Cicm / (2 Cicm + C_rest): about 130 uS and a gain over 300 for a residue under 0.05 at the worst corner, about 10 uA. The current budget closes at 54 uA with it, and icmloop runs with the real output CMFB. Built (step 5b): a 6 uA tail, two sensing devices against a replica of both, cascoded NMOS sinks and a 10 to 1 PMOS mirror, 11.5 uA and a transconductance of 235 to 323 uS; the OTA draws 52.4 to 54.2 uA with its reference, up to 1.2 uA over the plan's 54 uA with the comparator and under the specification's 60 uA.
     - A schematic probe of a 1:5 folded ICMFB at 8.8 uA reached a residue of 0.004 to 0.049 at five corners ("Facts measured on this machine", ICMFB feasibility). icmloop (``signoff run signoff/cdc_frontend.toml``, run 2026-12-19 on the schematic of ``ota``): residue 0.019 (ss_cold) to 0.037 (ff_hot) with 3 mV of either sign, loop gain 31.2 to 43.0 dB, phase margin 75.3 to 85.8 degrees (rows icmfb_residue and icmfb_phase_margin). The sizing note gives 0.014 to 0.024 (``python -m kirlo.design.sizing``, run 2026-12-19, the amplifier's gain taken with the mirror at 0.45 V of Vsd), and ``tests/test_ota.py::test_icmfb_against_the_note`` holds the bench's residue and crossing at ss_hot within a factor of 2 of the note's (0.026 against 0.021, 4.5 against 2.8 MHz).
   * - R15
     - The input pair's tail, the planned sense point of the ICMFB, sits at 0.44 V at ff and 125 C and at 0.93 V at ss and -40 C. A PMOS pair there would need 1.61 V at ss and -40 C, an LVT NMOS pair leaves its tail 15 mV at ff and 125 C, and a native pair cannot pull the far plates below 0.7 V at ss and -40 C.
     - high
     - PMOS devices at vcmi sense the mean of the summing nodes directly, biased like the main pair, and fold into an output stage that swings 0.3 to 0.9 V. Two common-source devices against a scaled replica give twice the transconductance of a differential-difference pair for the current.
     - The OTA's tail node sits at 0.45 V at ff_hot and 0.92 V at ss_cold on the schematic (headroom bench, ``signoff sim signoff/cdc_frontend.toml BENCH --schematic``, run 2026-12-19 on the schematic of ``ota``), as the finding assumed. The headroom bench now lists the ICMFB's devices: the least is 82 mV (the input-side sink at ff_cold), and the sensing devices and replica keep 89 mV or more (ff_hot) (``signoff run signoff/cdc_frontend.toml``, run 2026-12-19 on the schematic of ``ota``). icmloop's settled far plates span 0.452 to 0.781 V at ss_cold and 0.405 to 0.765 V at ff_hot with 3 mV of either sign.
   * - R16
     - Extra common-mode poles at three times the crossing cap the phase margin near 53 degrees, two times atan(1/3) being 37 degrees, under the 55 of the specification. At ff and -40 C the control-node pole (two 27/2 um loads at 154 fF each and a 0.75 to 1.5 uA diode) lands at 5 to 9 MHz against an 8.2 MHz differential crossing.
     - medium
     - The common-mode crossing is held near 1.5 MHz at ff and -40 C, each extra pole at least five times above it, and the sizing note prints both at every corner.
     - Each sensing native sits over a native diode of its own current, which halves gm_n. The sizing note puts the common-mode crossing at 0.71 to 1.23 MHz and its extra poles 6.0 times above it or more (control node at ff_hot), and ``kirlo.design.sizing`` refuses a sizing whose poles fall under five times. cmloop crosses at 0.67 to 1.14 MHz with 68.7 to 84.6 degrees at all seven corners (``signoff run signoff/cdc_frontend.toml``, run 2026-12-19 on the schematic of ``ota``). ``tests/test_ota.py::test_common_mode_loop_against_cmloop`` holds the note's gain at 100 kHz against the bench within 1.5 dB at ff_cold.
   * - R17
     - With Rz = 16.1 kOhm the nulling zero sits on the output pole and gives about 30 degrees of lead at the crossing whatever Cc is. A three-pole model gives 56 to 65 degrees with Cc halved at tt, ff_cold and ss_hot, so the planted fault would pass the 55 degree row.
     - medium
     - The plan no longer claims the fault fails. The sizing note predicts the fault's margin with the zero included, and signoff measures it. The design is not weakened to catch it, and a fault that passes stays on the pending list as a miss with its measured margin.
     - The sizing note's three-pole model, with Rz = 14.0 kOhm for this OTA, predicts 61.7 to 78.4 degrees with Cc halved (least at ff_hot) against 80.2 to 98.7 degrees as sized (``python -m kirlo.design.sizing``, run 2026-12-19), so the model expects the fault to pass the row. ``tests/test_sizing.py::test_phase_margin_model_by_hand`` holds the model against a hand case. The comp_cap_halved [[fault]] entry (``tests/faults/comp_cap_halved.patch``, half the Miller units on each side) is caught on the schematic: 45.9 degrees at ff_cold, two corners under the row's 55 and 72.3 at most (``signoff run signoff/cdc_frontend.toml --only faults``, run 2026-12-20), so the loop has lag that the three-pole model leaves out, 22 degrees at ff_cold as sized (70.3 on the schematic against 92.9 in the note). On the extracted OTA the fault leaves 35.6 degrees at ff_cold, five corners under the row and 59.5 at most (``signoff run signoff/cdc_frontend.toml``, run 2026-12-20, faults check).
   * - R18
     - An OTA bench that returns each output to the opposite input through a DC level shift also returns the output common mode to the input common mode. Through the tail's output conductance that is a positive loop, and in a schematic probe with the CMFB range at plus and minus 25 percent the operating point latched with both outputs at vdda and the input pair starved, at tt and ss at -40 C, ss at 125 C and ff at -40 C. The converter has no such path, because Cint blocks DC and the ICMFB holds the input common mode.
     - medium
     - The OTA benches feed back only the differential output and hold the input common mode at vcmi. The CMFB's range is at least plus and minus 50 percent of the load current, because plus and minus 25 percent left the output common mode 93 mV low at ff and 125 C in the same probe.
     - The benches feed back only the differential output and hold vcmi with ideal sources. loopgain prints an output common mode of 0.564 to 0.646 V and a first-stage common mode of 0.478 to 0.619 V at the seven corners (``signoff run signoff/cdc_frontend.toml``, run 2026-12-19 on the schematic of ``ota``), with no latch. The CMFB's PMOS source is three sensing tails, so the control current spans plus and minus 50 percent of its rest value by construction (``kirlo.design.sizing.SENSE_SOURCE``).
   * - R19
     - The far plates of Cicm carry the whole common-mode charge of the packet. A full-span packet of 0.3 pC on two 500 fF plates needs 0.3 V, the whole 0.3 to 0.9 V that a folded output swings, and at the low-capacitance corner (440 fF) it needs 0.341 V, so the amplifier stops 41 mV short every cycle. 36 fC stays uncorrected, ``sense`` throws 17 fC away at each reset, and the transfer compresses by about 24 LSB at each end of the span. A 3 mV offset alone costs about 7 LSB there at tt. The sizing also counted only the selected trim units on ``sense`` (5.5 pF), while the top plate of every unit is there, about 6.7 pF.
     - high
     - Cicm is sized so that the full-span common-mode charge moves the far plates by at most 0.2 V at cap_nom, 750 fF per side for the default sensor. Step 5b holds the step to 0.15 V, 1.0 pF per side, which keeps the ICMFB mirror's Vsd at 0.45 V or more at the top of the swing, where its gain is least. ``sense`` counts every trim unit's top plate, and the OTA's load and crossing target follow from it. The behavioural model gets the ICMFB output's swing limit.
     - ``python -m kirlo.design.sizing``, run 2026-12-19 (gm/Id tables at the seven corners): ``sense`` 6.70 pF with 3.20 pF of trim top plates, Cicm 1.0 pF, a far-plate step of 150 mV at cap_nom and 183 mV at cap_low with 3 mV of ICMFB offset, a summing node of 7.85 pF and a load of 2.32 pF per side. ``tests/test_sizing.py::test_charge_path_by_hand`` and ``test_load_by_hand`` hold these against hand values. icmloop with packets of dC = plus and minus 0.25 pF and 3 mV of either sign (``signoff run signoff/cdc_frontend.toml``, run 2026-12-19 on the schematic of ``ota``): the settled far plates span 0.411 to 0.790 V at ff_cold and 0.405 to 0.765 V at ff_hot, 104.7 mV or more inside 0.3 to 0.9 V at every corner (row icmfb_far_spare); in the transient they peak at 0.346 and 0.935 V. The model's swing limit: ``tests/test_modulator.py::test_far_plate_held_at_the_end_of_the_swing`` and ``test_far_plate_step_by_hand``.
   * - R20
     - The middle C-2C node steps 0.71 V from vcmo, to 1.31 V or -0.11 V, which is 0.11 V beyond a rail. A transmission-gate reset conducts there through its PMOS half, about 1 uA at ff and 125 C, and loses 12.6 fC a cycle at code 255 (18 LSB) on rising steps only. At tt the loss is 9.6 LSB at 125 C against 1.8 LSB at 27 C, so a calibration at room temperature drifts by 8 LSB.
     - medium
     - Each inner-node reset is a lone nfet_01v8_lvt with its gate at 0 V in p2. In the reviewer's run it delivered 104.3 to 104.7 fC in both polarities at ff and 125 C and at ss and -40 C.
     - trimsweep with both step directions (``signoff sim``, 2026-12-20, extraction): codes 6, 7, 8 and 255 within 0.017 LSB at ff_hot and 0.002 LSB at ss_cold (row ``trim_polarity``). The lone switch does not pull a node down to vcmo within p1 except at the hot corners, because its gate has 0.6 V over its source on vcmo less the body effect: 131 mV is left at tt and 638 mV at ss_cold. No charge is lost, because the node floats in p2, and it is listed as ``miss:trim:reset_from_above`` (``tests/test_trimsweep.py::test_reset_settles_at_ss_cold``, expected to fail).
   * - R21
     - conv32's charge tolerance of 22.5 fC after 32 cycles is 0.7 fC a cycle, the whole 1 LSB budget of the conversion row. A model error of 0.69 fC a cycle passes conv32, behave then passes with 1 LSB of model error, and the circuit reaches about 2 LSB. The OTA's settling residue at ss_hot moves the 32-cycle charge by about 6 fC without being an error, because the model lacks it, and R19's tt case passes every bench, because conv32 has no offset and the model no swing limit.
     - medium
     - The model carries the OTA's settling residue and the ICMFB's swing limit. conv32 holds the charge within 7 fC (0.3 LSB a cycle), which leaves 0.7 LSB to behave, and adds cases at both ends of the span with 3 mV at the ICMFB and 5 mV at the OTA input.
     - conv32 at dC of plus and minus 0.25 pF with the offsets, and behave with the model's new terms (frontend, step 10, not written yet).

Runs behind R11 to R13
----------------------

The summing-node stand-in is a switched-capacitor deck with ideal switches.
It has 5.5 pF on ``sense`` (Cx = 2 pF + dC against a 2 pF trim drive), 3 pF Cint and 0.15 pF of reference top plate per side, and 0.35 pF ICMFB capacitors.
The OTA is ideal with a gain of 5e4, and the ICMFB is an ideal amplifier whose output is limited to 0.1 to 1.1 V.
The error is the charge per cycle over cycles 65 to 96, compared with 1.2 V x dC, and one LSB at N = 1024 is 0.6 pF x 1.2 V / 1024 = 0.703 fC.
Loop gain is the amplifier gain times 0.7 pF over the 12.5 pF of summing-node common-mode capacitance in p2, so the gains 1e4, 200 and 100 give loop gains of about 560, 11 and 6.
The table gives error magnitudes for dC of both signs, except that the rows at loop gains of 11 and 6 were run at +0.25 pF only.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 24 24

   * - ICMFB capacitors
     - loop gain
     - replica offset
     - error at 0.25 pF
     - error at 0.01 pF
   * - as planned
     - 560
     - 0
     - 0.40 fC (0.57 LSB)
     - 0.01 fC
   * - as planned
     - 560
     - 1 mV
     - 5.5 to 5.7 fC (7.9 to 8.1 LSB)
     - 3.4 fC (4.9 LSB)
   * - as planned
     - 560
     - 3 mV
     - 16.6 fC (23.7 LSB)
     - 3.4 fC (4.9 LSB)
   * - as planned
     - 11
     - 0 / 3 mV
     - 6.0 / 13.3 fC (8.6 / 18.9 LSB)
     -
   * - as planned
     - 6
     - 0 / 3 mV
     - 11.0 / 14.3 fC (15.7 / 20.3 LSB)
     -
   * - reset in p1
     - 560
     - 0 to 3 mV
     - 0.61 to 0.62 fC (0.87 to 0.89 LSB)
     - 0.02 fC

With the planned capacitors and a high-gain loop the error is zero at dC = 0 and takes the sign of dC on either side, which is a step in the transfer that no trim can remove.
A low loop gain keeps the far plates off the rail, but it gives back most of the R1 loss.
Even without an offset the full-span packet alone swings the planned far plates over 0.19 to 1.01 V.
The switched capacitors reach 0.17 to 1.05 V, so the residue of the fix comes from the small capacitors and not from the offset.

The figures of issue 7 compare with the runs as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 20 40

   * - row
     - quantity
     - issue 7
     - run or arithmetic
   * - R11
     - charge taken per p2 at 3 mV
     - 16 fC
     - 16.5 fC from ``sense``, 17.4 fC with both reference top plates
   * - R11
     - far-plate climb
     - 24 mV per cycle
     - 24.7 mV per cycle at dC = 0
   * - R11
     - cycles to the rail at dC = 0
     - about 25
     - 20 (0.5 V of range at 24.7 mV a cycle)
   * - R11
     - loop gain above which it rails
     - about 11
     - about 9 by calculation (0.5 V of range, Cint counted in the common mode). At 11 the far plate settles at 1.02 V.
   * - R11
     - loss per cycle
     - up to 16 fC, 23 LSB
     - 16.3 to 16.6 fC, 23.1 to 23.7 LSB
   * - R12
     - load gm, 4/2 um at 4 uA
     - 40 uS
     - 24.6 uS at 0.3 V Vsd, 26.6 uS at 0.6 V
   * - R12
     - input gm, 40/1 um at 4 uA
     - 60 uS
     - 63.5 uS
   * - R12
     - input offset per mV of load mismatch
     - 0.67 mV
     - 0.39 mV
   * - R12
     - load matching needed for 100 uV at 3 sigma
     - 0.15 mV
     - 0.26 mV, against 16 mV that the kit gives for a 4/2 pair
   * - R12
     - converter error for 1 mV of load mismatch
     - 1.8 fC, 2.6 LSB
     - 1.13 fC, 1.6 LSB
   * - R13
     - one count at N = 32
     - 19 fF, 32 LSB
     - 18.75 fF, 32 LSB
   * - R13
     - 7 fC per cycle
     - 10 LSB, 0.3 count
     - 9.96 LSB, 0.31 count. Counts at N = 32 differ by one at 121 of 401 points and never by more.
   * - R13
     - charge limit for conv32
     - 22 fC, 7.5 mV
     - 22.5 fC, 7.5 mV
