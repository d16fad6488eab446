* comparator: offset, decision time and supply charge, with the inputs driven through a model of the OTA's output
vdd vdda 0 {vdd}
vgnd vss 0 0

* search clock, 1 MHz clock
vmode mode 0 0
vsearch latch_search 0 pulse(0 {vdd} 100n 1n 1n 98n 200n)
vclock latch_clock 0 pulse(0 {vdd} 100n 1n 1n 448n 1u)
blatch latch 0 v = v(mode) * v(latch_clock) + (1 - v(mode)) * v(latch_search)

* binary search in one transient
* Eighty nanoseconds into each decision the estimate steps by 5 mV, 2.5 mV and so on, down when dout is high
* and up when it is low, so eight decisions leave it within 40 uV of the trip point.
vwindow window 0 pulse(0 1 180n 0.5n 0.5n 9.5n 200n)
bestimate 0 estimate i = (1 - v(mode)) * v(window) * 100u * 5m * pow(0.5, floor((time - 100n) / 200n))
+ * (1 - 2 * u(v(dout) - {vdd} / 2))
cestimate estimate 0 1p
restimate estimate 0 1e15

* inputs at vcmo through the OTA's output model
* The clocked run starts low with 10 mV under the lower trip point, then decides 1 mV past the trip point
* from low and 1 mV past the trip point from high, so dout rises at 1.1 us and falls at 2.1 us.
vup up 0 0
vdown down 0 0
vselect select 0 pwl(0 0 800n 0 801n 1 1800n 1 1801n 0)
vpast past 0 pwl(0 -10m 800n -10m 801n 1m 1800n 1m 1801n -1m)
bdiff diff 0 v = (1 - v(mode)) * v(estimate) + v(mode) * (v(select) * v(up) + (1 - v(select)) * v(down) + v(past))
bsourcep sourcep 0 v = 0.6 + 0.5 * v(diff)
bsourcen sourcen 0 v = 0.6 - 0.5 * v(diff)
* 5 kOhm is the OTA's closed-loop output impedance in the p1 hold, which AC runs of the OTA in the integrator
* put at 3 to 7 kOhm, within 30 degrees of resistive, from 10 to 100 MHz at tt and the four extreme corners.
rsp sourcep inp 5k
rsn sourcen inn 5k
cip inp 0 2p
cin inn 0 2p
xdut inp inn latch dout doutb vdda vss comparator

* SR latch set before every decision of the search and before the clocked run, because its state moves
* the trip point
vstate state 0 0
bstateb stateb 0 v = {vdd} - v(state)
vpsearch preset_search 0 pulse({vdd} 0 20n 1n 1n 178n 200n)
vpclock preset_clock 0 pwl(0 {vdd} 50n {vdd} 51n 0)
bpreset preset 0 v = v(mode) * v(preset_clock) + (1 - v(mode)) * v(preset_search)
sdp dout state preset 0 swideal
sdn doutb stateb preset 0 swideal
.model swideal sw vt={vdd / 2} vh=0.01 ron=100 roff=1e13

* charge from vdda, integrated on 1 pF so that the time step follows it
fcharge charge 0 vdd 1
ccharge charge 0 1p
rcharge charge 0 1e15
.ic v(charge)=0

* the kit's mismatch switch, on in the mismatch samples
vsampled sampled 0 {MC_MM_SWITCH}

.control
set num_threads=1
option noinit
* A tight truncation tolerance, because the default one moved the trip points by up to 0.8 mV.
option trtol=1
save v(estimate) v(latch) v(dout) v(inp) v(inn) v(vdda) v(charge) v(sampled)

* trip points from each state of the SR latch, over +-10 mV
foreach start 0 1
  alter @vstate[dc] = $start
  tran 10n 1.75u
  meas tran found find v(estimate) at=1.7u
  meas tran sampled find v(sampled) at=1.7u
  set trip{$start} = $&found
  set sampled = $&sampled
  destroy all
end
let trip_low_mv = 1000 * $trip0
let trip_high_mv = 1000 * $trip1
echo trip_from_low_mv = $&trip_low_mv
echo trip_from_high_mv = $&trip_high_mv
if abs(trip_low_mv) > 9.9 | abs(trip_high_mv) > 9.9
  echo a trip point lies outside the search, so no offset is printed
else
  let offset_mv = (trip_low_mv + trip_high_mv) / 2
  let hysteresis_mv = trip_low_mv - trip_high_mv
  echo offset_mv = $&offset_mv
  echo hysteresis_mv = $&hysteresis_mv
end

* The mismatch samples judge the offset alone, so they stop after the search.
if $sampled = 0
  * three decisions at 1 MHz
  alter @vstate[dc] = 0
  alter @vmode[dc] = 1
  alter @vup[dc] = $trip0
  alter @vdown[dc] = $trip1
  tran 10n 3.1u
  meas tran supply find v(vdda) at=1u
  let half = supply / 2
  meas tran latch1 when v(latch)=$&half rise=2
  meas tran latch2 when v(latch)=$&half rise=3
  meas tran rising when v(dout)=$&half rise=1 from=1.1u to=1.549u
  meas tran falling when v(dout)=$&half fall=1 from=2.1u to=2.549u
  let rise_ns = 1e9 * (rising - latch1)
  let fall_ns = 1e9 * (falling - latch2)
  let decision_ns = max(rise_ns, fall_ns)
  echo decision_rise_ns = $&rise_ns
  echo decision_fall_ns = $&fall_ns
  echo decision_ns = $&decision_ns

  * supply charge over each decision's whole period, precharge included
  meas tran charge0 find v(charge) at=1.1u
  meas tran charge1 find v(charge) at=2.1u
  meas tran charge2 find v(charge) at=3.1u
  let energy_rise = 1e15 * 1p * (charge1 - charge0) * supply
  let energy_fall = 1e15 * 1p * (charge2 - charge1) * supply
  let energy_fj = max(energy_rise, energy_fall)
  let idd_avg_ua = 1e6 * 1p * (charge2 - charge0) / 2u
  echo energy_rise_fj = $&energy_rise
  echo energy_fall_fj = $&energy_fall
  echo energy_fj = $&energy_fj
  echo idd_avg_ua = $&idd_avg_ua

  * disturbance of the model's inputs by the rising decision
  meas tran modelp_start find v(inp) at=1.1u
  meas tran modelp_low min v(inp) from=1.1u to=1.548u
  meas tran modelp_high max v(inp) from=1.1u to=1.548u
  meas tran modeln_start find v(inn) at=1.1u
  meas tran modeln_low min v(inn) from=1.1u to=1.548u
  meas tran modeln_high max v(inn) from=1.1u to=1.548u
  let modelp = max(modelp_high - modelp_start, modelp_start - modelp_low)
  let modeln = max(modeln_high - modeln_start, modeln_start - modeln_low)
  let kickback_model_mv = 1000 * max(modelp, modeln)
  echo kickback_model_mv = $&kickback_model_mv
end
.endc
.end
