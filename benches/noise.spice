* noise: OTA input-referred noise with the choppers held in one state, loop closed as in loopgain
* The injection source sits in series with the differential input, so the noise referred to it is the OTA's.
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
noise v(outp, outn) vt dec 20 100 10meg
setplot noise1
* 20 points a decade from 100 Hz: index 40 is 10 kHz, index 60 is 100 kHz
let f10 = frequency[40]
let f100 = frequency[60]
let nv10 = inoise_spectrum[40] * 1e9
let nv100 = inoise_spectrum[60] * 1e9
echo frequency_10k_hz = $&f10
echo frequency_100k_hz = $&f100
echo noise_10k_nv = $&nv10
echo noise_100k_nv = $&nv100
noise v(outp, outn) vt dec 20 1e3 1e6 1
let total_uv = inoise_total * 1e6
echo noise_total_uv = $&total_uv
.endc
.end
