* Flarix common-mode feedback

.subckt flarix_cmfb outp outn vcm vbn vcmc bw vdd vss
* sense resistors, 330 kOhm each in the 2 MHz channel
* At ff_hot R = 1/(fS CS) rises to 14.3 kOhm as the MIM falls, while res_high_po falls by 14%, so the
* sense resistors are sized for 20 R there, 286 kOhm, and not at tt.
xrsp outp nsp vss sky130_fd_pr__res_high_po w=0.35 l=330
xrsn outn nsn vss sky130_fd_pr__res_high_po w=0.35 l=330
* second halves, 660 kOhm in the 1 MHz channel, where R doubles, so they stay about 28 R there
xrsp2 nsp ns vss sky130_fd_pr__res_high_po w=0.35 l=330
xrsn2 nsn ns vss sky130_fd_pr__res_high_po w=0.35 l=330
* shorting gates, a few kOhm near 0.9 V, about 1% of 330 kOhm
xshpn nsp bwb ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xshpp nsp bw ns vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xshnn nsn bwb ns vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xshnp nsn bw ns vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* channel inverter, minimum
xbwn bwb bw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xbwp bwb bw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* bypass, 0.2 pF each, across both halves
xcsp outp ns sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn outn ns sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* error amplifier input pair
xm1 vcmc vcm ne vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
xm2 nd ns ne vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 nf=1
* diode loads
* The vcmc diode keeps that node low impedance, so its pole sits far above the 10 MHz crossover.
xm3 vcmc vcmc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.75 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xm4 nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.75 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
* tail, 40 uA from vbn
xm5 ne vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=1
.ends
