* offset: OTA input offset, chopped in a transient and unchopped at the operating point, loop closed as in loopgain
* The choppers run at 500 kHz with 5 ns of non-overlap. The chopped offset is the mean differential output
* over two chopper periods after 8 us; with feedback factor 1 it is the offset referred to the input.
* The mean is periodic from 8 us on, so the step is left to the truncation error under a 200 ns ceiling.
vdd vdda 0 {vdd}
vgnd vss 0 0
iref vdda ibias 1u
vcmi vcmi 0 0.25
vcmo vcmo 0 0.6
vck chop 0 pulse({vdd} 0 1000n 1n 1n 998n 2u)
vckb chopb 0 pulse(0 {vdd} 995n 1n 1n 1008n 2u)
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
op
let unchopped = 1e6 * (v(outp) - v(outn))
echo unchopped_uv = $&unchopped
tran 20n 12u 0 200n
let vod = v(outp) - v(outn)
meas tran chopped avg vod from=8u to=12u
let vos_uv = 1e6 * chopped
echo vos_uv = $&vos_uv
.endc
.end
