* Ring as the transconductor sees it, for the benches of the transconductor alone

* R = 1/(fS CS) between the H nodes, which is lossless for the common mode, and CH on each node.
* The poly resistor moves with the resistor corner, while the real R follows the MIM, so corner gains
* from these benches are not the macro's.
.subckt flarix_ring_standin hp hn vss length=76
xholdp hp vss sky130_fd_pr__cap_mim_m3_1 w=55.3 l=55.3 $ 6.15 pF
xholdn hn vss sky130_fd_pr__cap_mim_m3_1 w=55.3 l=55.3
* 12.5 kOhm at tt for length 76, 25 kOhm for 153.2 in the 1 MHz channel
xresistance hp hn vss sky130_fd_pr__res_high_po w=2 l={length}
.ends
