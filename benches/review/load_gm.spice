* review case 2: gm of the OTA's PMOS load and input device at 4 uA, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* load current source 4/2, drain at a cascode source near vdda - 0.3 V
vsl sl 0 1.2
vgl sl gl 0.5
vdl dl 0 0.9
xload dl gl sl sl sky130_fd_pr__pfet_01v8_lvt w=4 l=2

* input device 40/1, body on source, drain at the folding node
vsp sp 0 0.7
vgp sp gp 0.5
vdp dp 0 0.2
xpair dp gp sp sp sky130_fd_pr__pfet_01v8_lvt w=40 l=1

.control
set num_threads=1
dc vgl 0.2 0.9 0.5m
let id = abs(i(vdl))
let gm = deriv(id)
let vsg = v(sl)-v(gl)
meas dc vsg_load find vsg when id=4e-6
meas dc gm_load find gm when id=4e-6
alter vdl dc = 0.6
dc vgl 0.2 0.9 0.5m
let id = abs(i(vdl))
let gm = deriv(id)
meas dc gm_load_vsd06 find gm when id=4e-6
dc vgp 0.2 0.9 0.5m
let id = abs(i(vdp))
let gm = deriv(id)
let vsg = v(sp)-v(gp)
meas dc vsg_pair find vsg when id=4e-6
meas dc gm_pair find gm when id=4e-6
let ratio = dc1.gm_load/gm_pair
print ratio

* kit mismatch: 10.89 mV um per device for pfet_01v8_lvt
let sigma_load_pair = sqrt(2)*10.89e-3/sqrt(4*2)
let vos_3sigma = 3*sigma_load_pair*ratio
print sigma_load_pair vos_3sigma
.endc
.end
