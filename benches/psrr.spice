* psrr: OTA supply rejection, vdda to the differential output at 1 kHz, loop closed as in loopgain
* With feedback factor 1 the output referred to vdda equals the supply signal referred to the input.
vdd vdda 0 dc {vdd} ac 1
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
vt inj ret dc 0
ep inp vcmi inj 0 0.5
en inn vcmi inj 0 -0.5
.control
set num_threads=1
ac dec 10 100 100e3
let gain = db(v(outp) - v(outn))
meas ac supply_gain_db find gain at=1e3
let psrr_db = -supply_gain_db
echo psrr_db = $&psrr_db
.endc
.end
