* cmloop: OTA output common-mode loop gain, opened at the CMFB control node by double injection
* The loop is spliced between the control node (cmfb) and the load gates (cmfb_load). One run injects a
* voltage in series, the other a current into the splice, and the two give the loop gain exactly.
vdd vdda 0 {vdd}
vgnd vss 0 0
iref vdda ibias 1u
vcmi vcmi 0 0.25
vcmo vcmo 0 0.6
vck chop 0 {vdd}
vckb chopb 0 0
vz cmfb_load cmfb dc 0 ac 1
iz 0 cmfb_load dc 0 ac 0
vhold icm vcmo 0
xdut inp inn outp outn vcmi vcmo icm ibias chop chopb cmfb cmfb_load vdda vss ota
cp outp 0 2p
cn outn 0 2p
ex ret 0 outn outp 1
ep inp vcmi ret 0 0.5
en inn vcmi ret 0 -0.5
.control
set num_threads=1
ac dec 40 1 1e9
let tv = -v(cmfb) / v(cmfb_load)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1 1e9
let ti = i(vz) / (1 - i(vz))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac cm_gain_db find tdb at=1
meas ac cm_gain_100k_db find tdb at=100e3
meas ac cm_ugf_hz when tdb=0
meas ac phase_deg find tph when tdb=0
let cm_ugf_mhz = cm_ugf_hz / 1e6
let pm_deg = 180 + phase_deg
echo cm_ugf_mhz = $&cm_ugf_mhz
echo pm_deg = $&pm_deg
.endc
.end
