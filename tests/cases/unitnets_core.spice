* Six sampling units with known wiring, written for the unit-net reading
.subckt flarix_core hp hn vss
X0 unit0 vss sky130_fd_pr__cap_mim_m3_1 l=6.65 w=6.65
X1 unit1 vss sky130_fd_pr__cap_mim_m3_1 l=6.65 w=6.65
X2 unit2 vss sky130_fd_pr__cap_mim_m3_1 l=6.65 w=6.65
X3 unit3 vss sky130_fd_pr__cap_mim_m3_1 l=6.65 w=6.65
X4 unit4 vss sky130_fd_pr__cap_mim_m3_1 l=6.65 w=6.65
X5 unit5 vss sky130_fd_pr__cap_mim_m3_1 l=6.65 w=6.65
Cw0 unit0 vss 4e-15
Cw1 hp unit0 1f
Cw2 unit1 vss 5.5e-15
Cw3 unit2 vss 5f
Cw4 unit3 vss 5f
Cw5 unit4 vss
+ 5f
Cw6 unit5 vss 2.5f
Cw7 unit5 unit4 2.5f
Cw8 hp hn 30f
.ends
