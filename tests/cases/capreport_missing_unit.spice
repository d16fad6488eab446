* capreport_missing_unit: written for tests, c1 has one unit instead of two
.subckt capreport_missing_unit top c0 c1 b
X0 b b sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 top c0 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 top c1 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw0 b top 1.5e-14
Cw1 c0 top 4.7e-15
Cw2 c1 top 4.6e-15
.ends
