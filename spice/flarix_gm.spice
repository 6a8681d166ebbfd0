* Flarix transconductor

.subckt flarix_gm inp inn outp outn vbn vcmc t0 t1 t2 t3 bw boost_idle vdd vss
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
xkr ny nc vss sky130_fd_pr__res_high_po w=1 l=50
* offset current in and out, 10 uA
xkp vcas vbc vdd vdd sky130_fd_pr__pfet_01v8 w=6.85 l=2 ad=1.99 as=1.99 pd=14.28 ps=14.28 nf=1
xks nc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
* cascode replica, a 1/32 copy of each tail with shared sources
* Whole in both channels, so that the offset current and the cascode gate keep their place when the
* tails halve. The shared source follows the input common mode.
xcp1 vbc inp nc vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=0.35 ad=1.36 as=1.36 pd=9.98 ps=9.98 nf=1
xcp2 vbc inn nc vss sky130_fd_pr__nfet_01v8_lvt w=4.7 l=0.35 ad=1.36 as=1.36 pd=9.98 ps=9.98 nf=1
xct1 nc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xct2 nc vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1
xcd vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=13.6 l=2 ad=3.94 as=3.94 pd=27.78 ps=27.78 nf=1
* split tails, 17.8 times the bias diode in the 2 MHz channel
* Each tail is two halves, and the mode half turns off in the 1 MHz channel.
xt1 sa vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=2
xt2 sb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=2
xtm1 sa vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=2
xtm2 sb vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58 nf=2
* degeneration, fixed part, for Gm near 0.87 mS at code 8
* xrfb is shortened by the mode switch's on-resistance, which sits in series in the 2 MHz channel.
xrfa sa n1 vss sky130_fd_pr__res_high_po w=10 l=3.14
xrfb n6 sb vss sky130_fd_pr__res_high_po w=10 l=2.94
* mode segment, in the 1 MHz channel only
* Sized so that the 1 MHz channel's untrimmed gain on 25 kOhm sits at code 9 like the 2 MHz channel's.
xrm n5 n6 vss sky130_fd_pr__res_high_po w=10 l=12.8
* mode switch, about 7 Ohm
xsm n5 bwb n6 vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=2
* trim segments, weights near 8 4 2 1
* The lengths sit a little off binary so that the steps in dB stay under 0.5 dB at the top while codes
* 0 and 15 reach 2.6 dB from code 9.
* Each segment is two pieces in series, and a mode switch as large as the trim switch shorts the second in
* the 2 MHz channel. The two lengths are solved with both switches' on-resistance so that each step is the
* earlier single segment's in the 2 MHz channel and twice it in the 1 MHz channel.
xr3a n1 n12 vss sky130_fd_pr__res_high_po w=10 l=3.768
xr3b n12 n2m vss sky130_fd_pr__res_high_po w=10 l=3.768
xr3c n2m n13 vss sky130_fd_pr__res_high_po w=10 l=4.739
xr3d n13 n2 vss sky130_fd_pr__res_high_po w=10 l=4.739
xr2a n2 n3m vss sky130_fd_pr__res_high_po w=10 l=4.036
xr2b n3m n3 vss sky130_fd_pr__res_high_po w=10 l=5.075
xr1a n3 n4m vss sky130_fd_pr__res_high_po w=10 l=3.889
xr1b n3 n4m vss sky130_fd_pr__res_high_po w=10 l=3.889
xr1c n4m n4 vss sky130_fd_pr__res_high_po w=10 l=4.892
xr1d n4m n4 vss sky130_fd_pr__res_high_po w=10 l=4.892
xr0a n4 n5m vss sky130_fd_pr__res_high_po w=10 l=3.735
xr0b n4 n5m vss sky130_fd_pr__res_high_po w=10 l=3.735
xr0c n4 n5m vss sky130_fd_pr__res_high_po w=10 l=3.735
xr0d n4 n5m vss sky130_fd_pr__res_high_po w=10 l=3.735
xr0e n5m n5 vss sky130_fd_pr__res_high_po w=10 l=4.698
xr0f n5m n5 vss sky130_fd_pr__res_high_po w=10 l=4.698
xr0g n5m n5 vss sky130_fd_pr__res_high_po w=10 l=4.698
xr0h n5m n5 vss sky130_fd_pr__res_high_po w=10 l=4.698
* trim switches, on-resistance a tenth of each segment
* Widths scale inversely with the segment. Each spans both pieces of its segment.
xs3 n1 t3 n2 vss sky130_fd_pr__nfet_01v8_lvt w=11.75 l=0.15 ad=3.41 as=3.41 pd=24.08 ps=24.08 nf=1
xs2 n2 t2 n3 vss sky130_fd_pr__nfet_01v8_lvt w=21.95 l=0.15 ad=6.37 as=6.37 pd=44.48 ps=44.48 nf=1
xs1 n3 t1 n4 vss sky130_fd_pr__nfet_01v8_lvt w=45.5 l=0.15 ad=13.19 as=13.19 pd=91.58 ps=91.58 nf=1
xs0 n4 t0 n5 vss sky130_fd_pr__nfet_01v8_lvt w=94.8 l=0.15 ad=27.49 as=27.49 pd=190.18 ps=190.18 nf=2
* segment mode switches, each as its trim switch
xsm3 n2m bwb n2 vss sky130_fd_pr__nfet_01v8_lvt w=11.75 l=0.15 ad=3.41 as=3.41 pd=24.08 ps=24.08 nf=1
xsm2 n3m bwb n3 vss sky130_fd_pr__nfet_01v8_lvt w=21.95 l=0.15 ad=6.37 as=6.37 pd=44.48 ps=44.48 nf=1
xsm1 n4m bwb n4 vss sky130_fd_pr__nfet_01v8_lvt w=45.5 l=0.15 ad=13.19 as=13.19 pd=91.58 ps=91.58 nf=1
xsm0 n5m bwb n5 vss sky130_fd_pr__nfet_01v8_lvt w=94.8 l=0.15 ad=27.49 as=27.49 pd=190.18 ps=190.18 nf=2
* loads, Vdsat 0.25 V, long for output resistance
* One device a side, mirrored from the replica, so that the loads follow the tails through a change of bw.
xl1 outp vbl vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 nf=1
xl2 outn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 nf=1
* steering pair, twice the error amplifier diode
xc1 outp vcmc vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.75 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
xc2 outn vcmc vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.75 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
* load replica, a 1/16 copy of each tail with shared sources
xrp1 vbl inp nr vss sky130_fd_pr__nfet_01v8_lvt w=9.4 l=0.35 ad=2.73 as=2.73 pd=19.38 ps=19.38 nf=1
xrp2 vbl inn nr vss sky130_fd_pr__nfet_01v8_lvt w=9.4 l=0.35 ad=2.73 as=2.73 pd=19.38 ps=19.38 nf=1
* replica tails, 0.44 of them fixed
* The 1 MHz channel keeps 0.44 of the load against half of the tail, since the steering pair keeps its
* standing current (design review R35). The share sits a little above the common mode's centre at tt,
* for the common mode 1 us after power-up at ss_cold.
xrt1 nr vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8.75 l=1 ad=2.54 as=2.54 pd=18.08 ps=18.08 nf=1
xrt2 nr vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8.75 l=1 ad=2.54 as=2.54 pd=18.08 ps=18.08 nf=1
xrtm1 nr vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=1 ad=3.26 as=3.26 pd=23.08 ps=23.08 nf=1
xrtm2 nr vbnm vss vss sky130_fd_pr__nfet_01v8_lvt w=11.25 l=1 ad=3.26 as=3.26 pd=23.08 ps=23.08 nf=1
* load diode, each load 0.9 of its side's tail
* Halving the diode into two 6.8 um devices moved the mirror by its narrow-width effect and the output
* common mode by 14 mV.
xld vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=27.8 l=2 ad=8.06 as=8.06 pd=56.18 ps=56.18 nf=1
* load gate pull-down, on while the loads carry under a third of their current in the 1 MHz channel
* and a seventh in the 2 MHz channel, ratios set by the sizes below
* At power-up the replica alone takes about 250 ns to bring the loads' 800 um2 of gate down from vdd,
* while the cascodes already conduct, and the 1 MHz channel's outputs stayed low for 500 ns at ss_cold.
* sense, a 1/100 copy of a load
xsen sense vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* sink, 1/380 of a fixed tail
xsnk sense vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* sense inverter, minimum
xkip kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xkin kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* pull-down, 3 um, which started the 1 MHz channel 60 ns sooner than 1 um at ss_cold
xkd vbl kick vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* channel inverter, minimum
xbwn bwb bw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xbwp bwb bw vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* mode gate of the tail halves, passed from vbn or pulled low
xgn vbn bwb vbr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xgd vbr bw vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* mode gate ramp, about 250 kOhm on 3 pF of tail gates
* The ramp keeps the tails' change slower than the replica and vbl, so that the loads follow it. Load
* halves switched at once with the tails moved H by 0.5 V.
xrg vbr vbnm vss sky130_fd_pr__res_high_po w=0.35 l=250
* ramp bypass, on while the boost is idle
* At power-up the mode gate then settles with the bias. Through the ramp alone it needs about 4 us, and
* the gain with it. The boost runs only once the bias runs and the ring's common mode passes 0.45 V, so
* a change of bw with the part running still sees the ramp. Minimum size, so that its charge at turn-off
* moves the 3 pF gate by under 0.2 mV.
xgb vbr boost_idle vbnm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
.ends
