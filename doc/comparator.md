# Comparator

The comparator decides the sign of the integrator's differential output when `latch` rises at the start of p1, and its decision sets the Cref bottom plates for the following p2. It is a StrongArm latch with a 50 / 1 um nfet_01v8_lvt input pair, precharged while `latch` is low, followed on each side by two inverters and an SR latch of NAND gates that holds `dout` and `doutb` until the next decision. `dout` goes high when `inp` is above `inn`, and the cell draws only leakage in either state of `latch`. Its inputs are the OTA's outputs, which the integrator holds on Cint through p1, so the comparator's kickback lands on a closed loop that has the rest of p1 to absorb it. The sizes and the layout are described in the README, sections Comparator and Comparator layout.

## Testbenches

Two benches simulate the cell. `comparator` measures the offset, the decision time and the supply charge with each input driven from vcmo through 5 kOhm and 2 pF. The 5 kOhm is the OTA's closed-loop output impedance in the integrator's p1 hold, which AC runs of the OTA schematic put at 3 to 7 kOhm, within 30 degrees of resistive, between 10 and 100 MHz at tt and the four extreme corners. Above about 100 MHz the OTA's output looks more like 0.3 pF than 2 pF, so the model's inputs move less than the OTA's outputs do when the latch fires. `kickback` therefore puts the comparator on the OTA itself.

The offset comes from a binary search inside one transient. A decision is made every 200 ns, and 80 ns into each one an ideal integrator steps the differential input by 5 mV, 2.5 mV and so on, down when `dout` is high and up when it is low. Eight decisions leave the input within 40 uV of the trip point, over plus and minus 10 mV. The SR latch is set before every decision of a search, because a latch whose NAND gates load the latch nodes differently in its two states moves the trip point with its state. The bench searches once from each state and prints both trip points. `offset_mv` is their mean and `hysteresis_mv` their difference. A trip point outside the search prints no offset, and the run fails.

The clocked run then makes three decisions at 1 MHz with `latch` high for 450 ns. The first starts low, 10 mV under the lower trip point. The second is 1 mV above the trip point from low, so `dout` rises at 1.1 us, and the third is 1 mV under the trip point from high, so `dout` falls at 2.1 us. The charge that vdda delivers is integrated on a 1 pF node, so that the time step follows it. The mismatch samples judge the offset alone, so they stop after the search.

`kickback` holds the real OTA in the integrator's p1 state: Cint of 3 pF from each summing node to its output, Cref of 0.15 pF, the Cicm near plates reset to vcmi with their p2 switches off, `icm` and the far plates held at vcmo, the output CMFB closed and the choppers standing still. The summing nodes float in the transient. DC servos as in the icmloop bench, through 1e12 ohm and a 1e9 s low pass, start the OTA settled in closed loop with 4 mV between its outputs. The comparator fires once at 550 ns. The 450 ns before that are the quiet reference, which takes out the drift of the held output from leakage and the servos. The SR latch is set against the coming decision, so that a comparator that does not follow the held state leaves the run without a figure.

| bench | figure | meaning |
|---|---|---|
| comparator | `offset_mv` | input-referred offset, the mean of the trip points from low and from high |
| comparator | `hysteresis_mv` | trip point from low less trip point from high |
| comparator | `decision_ns` | `latch` rising to `dout` crossing half of vdda, 1 mV past the trip point, the slower of the rising and the falling decision |
| comparator | `energy_fj` | vdda's charge over one 1 us period, precharge included, times vdda, the larger of the two periods |
| comparator | `idd_avg_ua` | vdda's average current over the two periods, one decision of each sign |
| comparator | `kickback_model_mv` | largest excursion of either input of the model in the rising decision's p1 |
| kickback | `kickback_peak_mv` | largest excursion of either OTA output in p1 |
| kickback | `kickback_left_uv` | change of the held differential output over p1 less the change over the quiet p1 before it |

## Results on the schematic

These runs were made on 2026-12-20 with `taskset -c 6,7 signoff sim signoff/cdc_frontend.toml comparator --schematic --corner C --samples 0`, and the same for `kickback`, on the committed comparator netlist. The run times are the simulations' own, from each run's deck to the end of its log.

| corner | offset (mV) | decision rising / falling (ns) | energy (fJ) | average current (uA) | model kickback (mV) | OTA kickback peak (mV) | left at the end of p1 (uV) | run time comparator / kickback (s) |
|---|---|---|---|---|---|---|---|---|
| tt | -0.18 | 5.57 / 6.04 | 396 | 0.330 | 25.6 | 88.3 | 0.031 | 3.6 / 3.0 |
| tt_cold | -0.18 | 5.82 / 6.24 | 338 | 0.281 | 21.4 | 78.9 | 0.030 | 3.1 / 3.6 |
| tt_hot | -0.18 | 5.79 / 6.34 | 493 | 0.410 | 30.3 | 94.2 | 0.029 | 3.4 / 3.7 |
| ss_cold | -0.18 | 7.85 / 8.36 | 323 | 0.269 | 18.1 | 75.4 | 0.008 | 4.5 / 3.2 |
| ss_hot | -0.26 | 7.10 / 7.78 | 471 | 0.392 | 27.2 | 90.6 | 0.020 | 4.7 / 2.9 |
| ff_cold | -0.18 | 4.59 / 4.91 | 351 | 0.292 | 24.5 | 85.3 | 0.028 | 3.6 / 3.5 |
| ff_hot | -0.18 | 4.89 / 5.33 | 560 | 0.467 | 33.3 | 95.8 | 0.008 | 4.9 / 3.6 |

The hysteresis stays within the search's 40 uV at every corner, because the inverters keep the NAND gates off the latch nodes. Over 40 mismatch samples at tt (`--corner tt --samples 40`, 145 s of simulation, 80 s on two cores) the offset has a mean of -0.36 mV and a sigma of 1.09 mV, so 3 sigma about the mean spans -3.63 to 2.91 mV against the row's 5 mV.

The kickback is almost all common mode. At tt the OTA's outputs dip together by 88 mV within 3 ns of `latch` rising, are back within 5 mV 50 ns later and within 1 mV at the end of p1, and keep less than 0.1 uV of their difference. The model's 2 pF holds the same dip to 18 to 33 mV.

## Results on the extraction

These figures come from the same commands without `--schematic` on 2026-12-20, on the layout that `make gds` built from the committed generator. `taskset -c 0,1 signoff run signoff/cdc_frontend.toml` on the same day gave the same figures at every corner and sample: offset 3 sigma -2.55 to 3.37 mV, decision 11.4 (ff_cold) to 21.8 ns (ss_cold), average current 0.44 (ss_cold) to 0.66 uA (ff_hot) and 0.07 (ff_cold) to 1.11 uV (ff_hot) left at the end of p1, so every comparator row is met on the extraction.

| corner | offset (mV) | decision rising / falling (ns) | energy (fJ) | average current (uA) | model kickback (mV) | OTA kickback peak (mV) | left at the end of p1 (uV) | run time comparator / kickback (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.50 | 12.5 / 14.6 | 610 | 0.508 | 23.4 | 55.4 | 0.28 | 7.5 / 19.6 |
| tt_cold | 0.41 | 13.4 / 15.3 | 543 | 0.452 | 19.7 | 49.4 | 0.27 | 6.3 / 22.5 |
| tt_hot | 0.49 | 12.4 / 14.5 | 722 | 0.602 | 27.2 | 59.4 | 0.91 | 4.8 / 18.1 |
| ss_cold | 0.41 | 18.9 / 21.8 | 534 | 0.444 | 16.4 | 47.1 | 0.28 | 8.0 / 25.1 |
| ss_hot | 0.49 | 15.8 / 18.7 | 703 | 0.586 | 24.5 | 55.3 | 0.61 | 5.5 / 20.7 |
| ff_cold | 0.45 | 10.0 / 11.4 | 553 | 0.460 | 22.8 | 54.2 | 0.07 | 8.9 / 26.2 |
| ff_hot | 0.57 | 9.9 / 11.6 | 793 | 0.660 | 30.6 | 61.6 | 1.11 | 5.1 / 21.6 |

Over 40 mismatch samples at tt (218 s of simulation, 121 s on two cores) the offset has a mean of 0.41 mV and a sigma of 0.99 mV, and 3 sigma about the mean spans -2.55 to 3.37 mV. The wiring more than doubles the decision time and adds half to the charge, but every figure keeps a wide margin to its row. On two cores, as signoff runs two simulations at a time, the comparator bench takes about 130 s on the extraction (7 corners and 40 samples) and the kickback bench about 80 s, most of the latter in the extracted OTA's operating point.

## Hand checks

The kit's mismatch model varies only the threshold of nfet_01v8_lvt. It adds `sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt` = 5.456e-3 V um over sqrt(W L mult) to each device's delvto, and the pair's difference is sqrt(2) times that. With 50 um2 a side the input pair alone gives 1.091 mV at one sigma. `python -m kirlo.design.comparator_hand` reads the pair from the netlist and the constant from the kit.

| | sigma (mV) | over the hand figure |
|---|---|---|
| input pair by Pelgrom | 1.091 | |
| 40 samples, schematic | 1.09 | 1.00 |
| 40 samples, extraction | 0.99 | 0.91 |

Forty samples know their own sigma to about 11 percent, and the latch's pairs add their share to the pair's, so `tests/test_comparator_bench.py::test_offset_sigma_against_the_samples` holds the ratio between 0.6 and 1.6. A pair sized for twice the sigma, or one whose area were read wrong by a factor of 4, falls outside.

The decision time is estimated in three steps. The tail node first falls from where it rests while `latch` is low to its working level, through the tail device in triode. The input pair then discharges its drains by Vthn and the latch nodes by |Vthp|, which hands the latch (gm/Id) Vthn times the input. Regeneration takes it from there to half the supply with tau = C / gm, where gm is that of the NMOS and PMOS cross-coupled devices driving a latch node at the balanced operating point (`latch` high, both inputs at vcmo), and C is the node's capacitance there: the gates on it at their cgg, the drains on it at their overlap and junction. The same module prints each step at tt.

| quantity | tt |
|---|---|
| latch node capacitance | 15.9 fF |
| gm of the cross-coupled pair | 59.5 uS |
| tau | 0.267 ns |
| tail node, 444 fF, from 0.572 V to 0.086 V | 2.64 ns |
| input device as integration starts | 24.8 uA, gm/Id 19.9 /V |
| gain into the latch, with Vthn = 0.511 V | 10.1 |
| integration, tail node included | 4.19 ns |
| regeneration, 0.267 ns x ln(0.6 V / 10.1 mV) | 1.09 ns |
| decision with 1 mV | 5.27 ns |
| `decision_ns` on the schematic | 6.04 ns |

The bench is 1.15 times the hand figure, and `test_decision_against_the_bench` holds it within a factor of 2. The estimate leaves out the inverters and the NAND gate after the latch node. Half of the decision is the tail node's fall, because the tail carries the input pair's gate capacitance, and regeneration is the smaller part at 1 mV.

## Rows

| row | figure | limit | why |
|---|---|---|---|
| comparator_offset | `comparator.offset_mv` | within 5 mV at 3 sigma over 40 samples | 10 mV moves the behavioural loop's count by one at most |
| comparator_decision | `comparator.decision_ns` | 100 ns at every corner | p1 is 450 ns, and the reference drive needs the rest |
| comparator_kickback | `kickback.kickback_left_uv` | 100 uV | under half of one LSB of packet charge on Cint, 0.70 fC on 3 pF |
| comparator_supply | `comparator.idd_avg_ua` | 1 uA | the comparator's share of the 60 uA for the OTA and the comparator |
