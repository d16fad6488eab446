* trimsweep: the trim array's charge into an ideal virtual ground at vcmi over all 256 codes, both excitation steps
vdd vddd 0 {vdd}
vgnd vss 0 0
vcm vcmo 0 0.6
vci vcmi 0 0.25

* 1 MHz cycles from t = 0: p1 for the first 450 ns, and exc steps 500 ns in, up in odd cycles and down in even ones
vp1 p1 0 pulse(0 {vdd} 0 1n 1n 449n 1u)
vexc exc 0 pulse(0 {vdd} 1.5u 1n 1n 999n 2u)

* The walk: code c in cycle c + 1, so even codes see exc step up and odd codes down. Each bit is a pulse source,
* a periodic piecewise-linear wave, and changes with p1's rising edge.
vw0 walk0 0 pulse(0 {vdd} 2u 1n 1n 0.999u 2u)
vw1 walk1 0 pulse(0 {vdd} 3u 1n 1n 1.999u 4u)
vw2 walk2 0 pulse(0 {vdd} 5u 1n 1n 3.999u 8u)
vw3 walk3 0 pulse(0 {vdd} 9u 1n 1n 7.999u 16u)
vw4 walk4 0 pulse(0 {vdd} 17u 1n 1n 15.999u 32u)
vw5 walk5 0 pulse(0 {vdd} 33u 1n 1n 31.999u 64u)
vw6 walk6 0 pulse(0 {vdd} 65u 1n 1n 63.999u 128u)
vw7 walk7 0 pulse(0 {vdd} 129u 1n 1n 127.999u 256u)

* Then codes 7, 6, 255 and 8 in cycles 257 to 260, each with the step it did not see in the walk. The tail
* sources hold code 255 until the walk ends.
.param h = {vdd}
vx0 tail0 0 pwl(0 {h} 257u {h} 258u {h} 258.001u 0 259u 0 259.001u {h} 260u {h} 260.001u 0)
vx1 tail1 0 pwl(0 {h} 260u {h} 260.001u 0)
vx2 tail2 0 pwl(0 {h} 260u {h} 260.001u 0)
vx3 tail3 0 pwl(0 {h} 257u {h} 257.001u 0 259u 0 259.001u {h})
vx4 tail4 0 pwl(0 {h} 257u {h} 257.001u 0 259u 0 259.001u {h} 260u {h} 260.001u 0)
vx5 tail5 0 pwl(0 {h} 257u {h} 257.001u 0 259u 0 259.001u {h} 260u {h} 260.001u 0)
vx6 tail6 0 pwl(0 {h} 257u {h} 257.001u 0 259u 0 259.001u {h} 260u {h} 260.001u 0)
vx7 tail7 0 pwl(0 {h} 257u {h} 257.001u 0 259u 0 259.001u {h} 260u {h} 260.001u 0)
bt0 trim0 0 v = time < 256.5u ? v(walk0) : v(tail0)
bt1 trim1 0 v = time < 256.5u ? v(walk1) : v(tail1)
bt2 trim2 0 v = time < 256.5u ? v(walk2) : v(tail2)
bt3 trim3 0 v = time < 256.5u ? v(walk3) : v(tail3)
bt4 trim4 0 v = time < 256.5u ? v(walk4) : v(tail4)
bt5 trim5 0 v = time < 256.5u ? v(walk5) : v(tail5)
bt6 trim6 0 v = time < 256.5u ? v(walk6) : v(tail6)
bt7 trim7 0 v = time < 256.5u ? v(walk7) : v(tail7)

* sense held at vcmi, its charge integrated on 1 pF
vvg sense vcmi 0
fq q 0 vvg 1
cq q 0 1p
rq q 0 1e15
.ic v(q)=0

xdut sense exc p1 vcmo trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vddd vss trim_array

.control
set num_threads=1
option noinit
* Bypass skips the device evaluations whose terminals have not moved. It takes 40 percent off the run and moved
* no charge by more than 0.003 fC on the extraction at tt.
option bypass=1
save v(q) v(xdut.n1)
tran 10n 261u 0 200n

* the middle node's excursion, which its reset switch must stand
meas tran n1_high_v max v(xdut.n1) from=1u to=261u
meas tran n1_low_v min v(xdut.n1) from=1u to=261u

* charge into sense over each cycle's p2, from 20 ns before its step to 20 ns before the next p1, in fC, and
* what the reset left on the middle node 10 ns before p1 falls
linearize v(q) v(xdut.n1)
let count = 260
let charge = vector(count)
let left = vector(count)
let cycle = 1
dowhile cycle <= count
  let start = 100 * cycle + 48
  let stop = 100 * cycle + 98
  let charge[cycle - 1] = 1e15 * 1p * (v(q)[stop] - v(q)[start])
  let left[cycle - 1] = abs(v(xdut.n1)[100 * cycle + 44] - 0.6)
  let cycle = cycle + 1
end
let reset_left_mv = 1000 * vecmax(left)
echo reset_left_mv = $&reset_left_mv
* written from a plot of its own, so that the file holds the 260 charges and nothing after them
set sweep = $curplot
setplot new
let charge = {$sweep}.charge
wrdata trimsweep.dat charge
.endc
.end
