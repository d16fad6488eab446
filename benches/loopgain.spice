* loopgain: OTA differential loop gain by voltage injection, feedback factor 1, 2 pF per side
* Only the differential output returns to the input, and the input common mode is held at vcmi.
vdd vdda 0 {vdd}
vgnd vss 0 0
iref vdda ibias 1u
vcmi vcmi 0 0.25
vcmo vcmo 0 0.6
vck chop 0 {vdd}
vckb chopb 0 0
vjoin cmfb cmfb_load 0
vhold icm vcmo 0
xdut inp inn outp outn vcmi vcmo icm ibias chop chopb cmfb cmfb_load vdda vss ota
cp outp 0 2p
cn outn 0 2p
ex ret 0 outn outp 1
vt inj ret dc 0 ac 1
ep inp vcmi inj 0 0.5
en inn vcmi inj 0 -0.5
.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn)) / 2
let first_cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
echo out_cm_v = $&out_cm
echo first_cm_v = $&first_cm
let idd = -1e6 * i(vdd)
echo idd_ua = $&idd
ac dec 40 1 1e9
let t = -v(ret) / v(inj)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac dc_gain_db find tdb at=1
meas ac ugf_hz when tdb=0
meas ac phase_deg find tph when tdb=0
meas ac gain_1meg_db find tdb at=1e6
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_deg
echo ugf_mhz = $&ugf_mhz
echo pm_deg = $&pm_deg
.endc
.end
