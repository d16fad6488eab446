* comparator on its schematic: the sign of +1 mV and of -1 mV, and the supply current with latch held low and high
* latch is low to 1 us, decides +1 mV from 1 us, is low again from 1.45 us, and decides -1 mV from 2 us to the end.
vdd vdda 0 {vdd}
vgnd vss 0 0
vd d 0 pwl(0 1m 1.5u 1m 1.51u -1m)
vcm cm 0 0.6
ep inp cm d 0 0.5
en inn cm d 0 -0.5
vlat latch 0 pwl(0 0 1u 0 1.001u {vdd} 1.45u {vdd} 1.451u 0 2u 0 2.001u {vdd})
xdut inp inn latch dout doutb vdda vss comparator
.control
set num_threads=1
tran 0.1n 3.5u
meas tran plus_v find v(dout) at=1.4u
meas tran minus_v find v(dout) at=3.4u
meas tran low_a avg i(vdd) from=0.6u to=0.95u
meas tran high_a avg i(vdd) from=3u to=3.45u
let low_na = -1e9 * low_a
let high_na = -1e9 * high_a
echo plus_v = $&plus_v
echo minus_v = $&minus_v
echo low_na = $&low_na
echo high_na = $&high_na
.endc
.end
