* Flarix constant-gm bias

.subckt flarix_bias vbn vdd vss
* beta multiplier, K = 4, 20 uA a branch
xma vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nf=1
xmb vbp vbn nrb vss sky130_fd_pr__nfet_01v8_lvt w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58 nf=1
* gm-setting resistor
xrb nrb vss vss sky130_fd_pr__res_high_po w=1 l=8
* pmos mirror
xmpa vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
* start-up, under 1 uA once running
* The kick pulls vbp to vss, not to vbn. Tied to vbn it held a 2 uA state at ss_cold.
xms1 nsu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
xms2 nsu vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xms3 vbp nsu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends
