* icmloop: the OTA's ICMFB in the integrator, loop gain by double injection at its output, then clocked packets
* Cint, sense and Cref are ideal parts of the front end; Cicm and its switches are kit devices as drawn there.
* The clock starts in p2, so the AC analysis runs in p2 with DC servos that vanish in AC: the summing nodes'
* returns through 1e12 ohm, and the ICMFB's level through a 1e9 s low pass.
vdd vdda 0 {vdd}
vgnd vss 0 0
iref vdda ibias 1u
vcm vcmi0 0 0.25
vcmo vcmo 0 0.6
voff vcmx vcmi0 0
bserv vcmi vcmx v = -100 * v(filt) * v(servo) / 1.2
vserv servo 0 1.2
efin fin 0 icm vcmo 1
rfl fin filt 1e9
cfl filt 0 1
xdut inp inn outp outn vcmi vcmo icm ibias chop chopb cmfb cmfb_load vdda vss ota
vjoin cmfb cmfb_load 0
* phases: p2 from 0 to 450 ns of each 1 us cycle, p1 from 500 to 950 ns, swap and chop toggling in the gap
vp2 p2 0 pulse({vdd} 0 450n 1n 1n 548n 1u)
vp1 p1 0 pulse(0 {vdd} 500n 1n 1n 448n 1u)
vsw chop 0 pulse(0 {vdd} 970n 1n 1n 998n 2u)
bswb chopb 0 v = {vdd} - v(chop)
vhold hold 0 0
bp1b p1b 0 v = {vdd} - v(p1)
* integrator, reference top plates and the DC servos of the summing nodes: the differential output returned
* to them, and their mean held at vcmi against the junction leakage at 125 C, which through 1e12 ohm alone
* would pull them 0.2 V down; the mean's 1e9 s low pass keeps its DC value through the transient
cip outn inp 3p
cin outp inn 3p
crp inp 0 0.15p
crn inn 0 0.15p
eret ret 0 outn outp 1
bcme cme 0 v = (v(inp) + v(inn)) / 2 - v(vcmi0)
rcme cme cmel 1e9
ccme cmel 0 1
bpd inpd 0 v = v(vcmi0) + 0.5 * v(ret) - 1000 * v(cmel)
bnd innd 0 v = v(vcmi0) - 0.5 * v(ret) - 1000 * v(cmel)
rpd inpd inp 1e12
rnd innd inn 1e12
* sense: 6.7 pF with the span's 0.25 pF driven by the excitation, reset to vcmi in p1 and swapped in p2
csx exc sense 0.25p
css sense 0 6.45p
vexc exc 0 pwl(0 0 1.002u 0 1.004u {vdd} 1.502u {vdd} 1.504u 0 2.002u 0 2.004u {vdd} 2.502u {vdd} 2.504u 0
+ 3.002u 0 3.004u {-vdd} 3.502u {-vdd} 3.504u 0 4.002u 0 4.004u {-vdd} 4.502u {-vdd} 4.504u 0
+ 5.002u 0 5.004u {vdd} 5.502u {vdd} 5.504u 0 6.002u 0 6.004u {vdd} 6.502u {vdd})
bctp ctp 0 v = v(p2) * v(chop) / {vdd}
bctn ctn 0 v = v(p2) * ({vdd} - v(chop)) / {vdd}
ssp sense inp ctp 0 swideal
ssn sense inn ctn 0 swideal
srs sense vcmi0 p1 0 swideal
.model swideal sw vt=0.6 vh=0.01 ron=100 roff=1e13
* Cicm of 1 pF on each side, near plates switched to the summing nodes in p2 and to vcmi in p1, far plates
* on the ICMFB output and held at vcmo in p1
xcicmp npl far sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
xcicmn nnl far sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
xnp2 inp p2 npl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xnn2 inn p2 nnl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xnp1 vcmi0 p1 npl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xnn1 vcmi0 p1 nnl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xfhn far p1 vcmo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1
xfhp far p1b vcmo vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1
* the reference run holds the far plates at vcmo through an ideal switch
sfh far vcmo hold 0 swideal
* probe between the amplifier's output and the far plates
vz far icm dc 0 ac 1
iz 0 far dc 0 ac 0
.control
set num_threads=1
* loop gain in p2
ac dec 20 10 1e9
let tv = -v(icm) / v(far)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 20 10 1e9
let ti = i(vz) / (1 - i(vz))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac icm_gain_db find tdb at=10
meas ac icm_ugf_hz when tdb=0
meas ac phase_deg find tph when tdb=0
let icm_ugf_mhz = icm_ugf_hz / 1e6
let pm_deg = 180 + phase_deg
echo icm_ugf_mhz = $&icm_ugf_mhz
echo pm_deg = $&pm_deg
* clocked packets, the servo off: far plates held, then 3 mV of ICMFB offset of each sign
alter @iz[acmag] = 0
alter @vserv[dc] = 0
foreach run 0 1 2
  if $run = 0
    alter @vhold[dc] = 1
  end
  if $run = 1
    alter @vhold[dc] = 0
    alter @voff[dc] = 3m
  end
  if $run = 2
    alter @voff[dc] = -3m
  end
  tran 10n 6.5u 0 100n
  let error = (v(inp) + v(inn)) / 2 - 0.25
  meas tran e3 find error at=3.448u
  meas tran e4 find error at=4.448u
  meas tran e5 find error at=5.448u
  meas tran e6 find error at=6.448u
  meas tran peak_low min v(far) from=3u to=6.5u
  meas tran peak_high max v(far) from=3u to=6.5u
  meas tran f3 find v(far) at=3.448u
  meas tran f4 find v(far) at=4.448u
  meas tran f5 find v(far) at=5.448u
  meas tran f6 find v(far) at=6.448u
  let settled_low = min(min(f3, f4), min(f5, f6))
  let settled_high = max(max(f3, f4), max(f5, f6))
  let rising = (e5 + e6) / 2
  let falling = (e3 + e4) / 2
  let swing = rising - falling
  let level = (rising + falling) / 2
  let swing_mv = swing * 1000
  let level_mv = level * 1000
  echo swing{$run}_mv = $&swing_mv
  echo level{$run}_mv = $&level_mv
  echo far_low{$run}_v = $&settled_low
  echo far_high{$run}_v = $&settled_high
  echo peak_low{$run}_v = $&peak_low
  echo peak_high{$run}_v = $&peak_high
  set swing{$run} = $&swing
  set low{$run} = $&settled_low
  set high{$run} = $&settled_high
end
* the residue follows the packet; the level is what the offset moves
let residue_plus = $swing1 / $swing0
let residue_minus = $swing2 / $swing0
let residue = max(abs(residue_plus), abs(residue_minus))
let far_spare_mv = 1000 * min(min($low1, $low2) - 0.3, 0.9 - max($high1, $high2))
echo residue_plus = $&residue_plus
echo residue_minus = $&residue_minus
echo residue = $&residue
echo far_spare_mv = $&far_spare_mv
.endc
.end
