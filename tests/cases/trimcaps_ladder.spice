* trim_array, extracted by Magic
.subckt trim_array sense exc p1 vcmo trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vddd vss
X0 n0 p1 vcmo vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X1 n1 p1 vcmo vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
X2 n2 p1 vcmo vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
Cw0 b3 sense 4.7f
Cw1 b4 sense 9.4f
Cw2 sense vss 20f
Cw3 n2 sense 9.5f
Cw4 n2 b2 4.7f
Cw5 n2 n1 9.5f
Cw6 n2 vss 2.5f
Cw7 n2 vcmo 1f
Cw8 n2 p1 0.8f
Cw9 n1 b1 4.7f
Cw10 n1 n0 9.5f
Cw11 n1 vss 3f
Cw12 n1 vcmo 1f
Cw13 n0 b0 5.2f
Cw14 n0 vcmo 3f
Cw15 n0 p1 1.5f
Cw16 n0 excb 2.5f
Cw17 vss vss 1f
.ends
