* kickback: the comparator's disturbance of the integrator's held output in p1, on the OTA itself
vdd vdda 0 {vdd}
vgnd vss 0 0
iref vdda ibias 1u
vcmi vcmi 0 0.25
vcmo vcmo 0 0.6

* integrator in p1, summing nodes floating, chopper standing still
vck chop 0 {vdd}
vckb chopb 0 0
vjoin cmfb cmfb_load 0
xota sump sumn outp outn vcmi vcmo icm ibias chop chopb cmfb cmfb_load vdda vss ota
cintp outn sump 3p
cintn outp sumn 3p
crefp sump 0 0.15p
crefn sumn 0 0.15p

* Cicm in p1, near plates at vcmi, far plates and icm held at vcmo
xcicmp nearp icm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
xcicmn nearn icm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
xnp2 sump vss nearp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xnn2 sumn vss nearn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xnp1 vcmi vdda nearp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xnn1 vcmi vdda nearn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xfhn icm vdda vcmo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xfhp icm vss vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1

* DC servos that vanish in the transient, as in the icmloop bench. The summing nodes return through 1e12 ohm
* to vcmi with the differential output and 4 mV of held state fed back, and their mean is held at vcmi through
* a 1e9 s low pass against the junction leakage at 125 C, so the OTA starts settled in closed loop.
vheld held 0 4m
eret ret 0 outn outp 1
bcme cme 0 v = (v(sump) + v(sumn)) / 2 - v(vcmi)
rcme cme cmel 1e9
ccme cmel 0 1
bpd sumpd 0 v = v(vcmi) + 0.5 * (v(ret) + v(held)) - 1000 * v(cmel)
bnd sumnd 0 v = v(vcmi) - 0.5 * (v(ret) + v(held)) - 1000 * v(cmel)
rpd sumpd sump 1e12
rnd sumnd sumn 1e12

* SR latch set against the coming decision until 50 ns, so that a comparator that does not decide is seen
bstate state 0 v = {vdd} * u(-v(held))
bstateb stateb 0 v = {vdd} - v(state)
vpreset preset 0 pwl(0 {vdd} 50n {vdd} 51n 0)
sdp dout state preset 0 swideal
sdn doutb stateb preset 0 swideal
.model swideal sw vt={vdd / 2} vh=0.01 ron=100 roff=1e13

* one decision at 550 ns, after 450 ns of quiet reference
vlatch latch 0 pulse(0 {vdd} 550n 1n 1n 448n 10u)
xdut outp outn latch dout doutb vdda vss comparator

.control
set num_threads=1
option noinit
* Tight tolerances, because the default ones left tens of microvolts of error in the held difference.
option trtol=1 reltol=1e-4
save v(outp) v(outn) v(dout) v(doutb) v(vdda) v(held)
tran 10n 1u
meas tran supply find v(vdda) at=0.5u
meas tran sign find v(held) at=0.5u
meas tran high find v(dout) at=0.998u
meas tran low find v(doutb) at=0.998u
let decided = high - low
echo decided_v = $&decided

* held difference over the quiet p1 and over the comparator's
let held = v(outp) - v(outn)
meas tran quiet_start find held at=0.05u
meas tran quiet_end find held at=0.498u
meas tran kick_start find held at=0.55u
meas tran kick_end find held at=0.998u
let left = 1e6 * abs((kick_end - kick_start) - (quiet_end - quiet_start))
let state = 1e3 * kick_start
echo state_mv = $&state

* largest excursion of each output in p1
meas tran startp find v(outp) at=0.55u
meas tran highp max v(outp) from=0.55u to=0.998u
meas tran lowp min v(outp) from=0.55u to=0.998u
meas tran startn find v(outn) at=0.55u
meas tran highn max v(outn) from=0.55u to=0.998u
meas tran lown min v(outn) from=0.55u to=0.998u
let kickback_p_mv = 1000 * max(highp - startp, startp - lowp)
let kickback_n_mv = 1000 * max(highn - startn, startn - lown)
let kickback_peak_mv = max(kickback_p_mv, kickback_n_mv)
echo kickback_p_mv = $&kickback_p_mv
echo kickback_n_mv = $&kickback_n_mv

if decided * sign < 0 | abs(decided) < supply / 2
  echo the comparator did not follow the held state, so no kickback is printed
else
  echo kickback_peak_mv = $&kickback_peak_mv
  echo kickback_left_uv = $&left
end
.endc
.end
