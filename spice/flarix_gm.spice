* Flarix transconductor

.subckt flarix_gm inp inn outp outn vbn vcmc t0 t1 t2 t3 bw vdd vss
* input pair, gm near 6 mS at 320 uA for the lowest VGS the tail headroom allows
xm1 da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58 nf=2
xm2 db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58 nf=2
* cascodes
* Without them the short pair alone loads H with G_H R near 0.3.
xk1 outn vcas da vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=600.58 ps=600.58 nf=4
xk2 outp vcas db vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=600.58 ps=600.58 nf=4
* cascode gate, a cascode replica 0.17 V above the replica source
* The offset is a compromise between pair and cascode saturation at the 0.55 V edge of the H window.
xkb vcas vcas ny vss sky130_fd_pr__nfet_01v8_lvt w=9.4 l=0.35 ad=2.73 as=2.73 pd=19.38 ps=19.38 nf=1
xkr ny nr vss sky130_fd_pr__res_high_po w=1 l=50
* offset current in and out, 10 uA
xkp vcas vbl vdd vdd sky130_fd_pr__pfet_01v8 w=6.85 l=2 ad=1.99 as=1.99 pd=14.28 ps=14.28 nf=1
xks nr vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* split tails, 17.8 times the bias diode
xt1 sa vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=4
xt2 sb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nf=4
* degeneration, fixed part, for Gm near 0.87 mS at code 8
xrfa sa n1 vss sky130_fd_pr__res_high_po w=10 l=3.14
xrfb n5 sb vss sky130_fd_pr__res_high_po w=10 l=3.14
* trim segments, weights near 8 4 2 1
* The lengths sit a little off binary so that the steps in dB stay under 0.5 dB at the top while codes
* 0 and 15 reach 2.6 dB from code 9.
xr3a n1 n12 vss sky130_fd_pr__res_high_po w=10 l=4.67
xr3b n12 n2 vss sky130_fd_pr__res_high_po w=10 l=4.67
xr2 n2 n3 vss sky130_fd_pr__res_high_po w=10 l=5
xr1a n3 n4 vss sky130_fd_pr__res_high_po w=10 l=4.82
xr1b n3 n4 vss sky130_fd_pr__res_high_po w=10 l=4.82
xr0a n4 n5 vss sky130_fd_pr__res_high_po w=10 l=4.63
xr0b n4 n5 vss sky130_fd_pr__res_high_po w=10 l=4.63
xr0c n4 n5 vss sky130_fd_pr__res_high_po w=10 l=4.63
xr0d n4 n5 vss sky130_fd_pr__res_high_po w=10 l=4.63
* trim switches, on-resistance a tenth of each segment
* Widths scale inversely with the segment.
xs3 n1 t3 n2 vss sky130_fd_pr__nfet_01v8_lvt w=11.75 l=0.15 ad=3.41 as=3.41 pd=24.08 ps=24.08 nf=1
xs2 n2 t2 n3 vss sky130_fd_pr__nfet_01v8_lvt w=21.95 l=0.15 ad=6.37 as=6.37 pd=44.48 ps=44.48 nf=1
xs1 n3 t1 n4 vss sky130_fd_pr__nfet_01v8_lvt w=45.5 l=0.15 ad=13.19 as=13.19 pd=91.58 ps=91.58 nf=1
xs0 n4 t0 n5 vss sky130_fd_pr__nfet_01v8_lvt w=94.8 l=0.15 ad=27.49 as=27.49 pd=190.18 ps=190.18 nf=2
* fixed loads, Vdsat 0.25 V, long for output resistance
xl1 outp vbl vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 nf=2
xl2 outn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 nf=2
* steering pair, twice the error amplifier diode
xc1 outp vcmc vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.75 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
xc2 outn vcmc vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.75 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
* load replica, a 1/32 copy of each half with shared sources
* The shared source follows the input common mode and gives the cascode gate its reference.
xrp1 vbl inp nr vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=0.35 ad=1.36 as=1.36 pd=9.98 ps=9.98 nf=1
xrp2 vbl inn nr vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=0.35 ad=1.36 as=1.36 pd=9.98 ps=9.98 nf=1
xrt1 nr vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xrt2 nr vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* load diode, sized for 290 uA of fixed load at 320 uA of tail
xld vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=13.6 l=2 ad=3.94 as=3.94 pd=27.78 ps=27.78 nf=1
.ends
