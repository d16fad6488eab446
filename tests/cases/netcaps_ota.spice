* a short extracted OTA, written for the net-pair tests: two devices and wiring capacitors of every pair
.subckt ota inp inn outp outn vss
X0 pp inp tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=1
X1 pn inn tail tail sky130_fd_pr__pfet_01v8_lvt ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=1
Cw0 inp vss 10f
Cw1 inn vss 10f
Cw2 inp inn 1f
Cw3 pp vss 20f
Cw4 pn vss 20.3f
Cw5 fp vss 5f
Cw6 fn vss 5f
Cw7 o1p vss 8f
Cw8 o1n vss 8f
Cw9 outp vss 30f
Cw10 outn vss 30f
Cw11 vss vss 1f
.ends
