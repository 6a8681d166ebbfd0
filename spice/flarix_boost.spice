* Flarix boosted rail for the nfet phase lines

* The reference is vbn plus about 1.1 times the drop on the bias resistor. The first falls with VT and
* the second rises with the constant-gm overdrive, so the rail, 3.5 times the reference, stays within
* a few percent over the corners. Every pMOS well on the rail is tied to the rail, and the reservoir
* between the rail and vdd carries the rail along every ramp of vdd, so no well junction on the rail
* is forward-biased far. The pump also stops while the rail is above 1.44 times vdd, so that early in
* a slow ramp it stays within 0.8 V of vdd.

.subckt flarix_boost clk vbn outp outn rail idle vdd vss

* Clock buffer
xck1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ light load on the clock pin
xck1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xck2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1

* Reference, a copy of the bias branch at 0.267 of its current
xrsink rp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1 $ 4.8/18 of the bias device
xrdiode rp rp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ long for matching
xrsource ref rp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* four units of the bias resistor, about 1.1 times its drop at this current
xru1 ref r1 vss sky130_fd_pr__res_high_po w=1 l=8
xru2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=8
xru3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=8
xru4 r3 rd vss sky130_fd_pr__res_high_po w=1 l=8
xrcap ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against the comparator's kickback
xrd rd rd vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nf=1 $ current density of the bias device
* detector reference, 10/14 of ref
* The divider draws 0.5 uA, a tenth of the branch, and lowered ref by 10 mV at ff_hot.
xcu1 ref c1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu2 c1 c2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu3 c2 c3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu4 c3 cmref vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu5 cmref c5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu6 c5 c6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu7 c6 c7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu8 c7 c8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu9 c8 c9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu10 c9 c10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu11 c10 c11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu12 c11 c12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu13 c12 c13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xcu14 c13 vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xccm cmref vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ against the detector's kickback

* Rail divider, 2/7 of the rail
* The capacitors keep the ratio at the clock rate, so the comparator sees each pump step at once.
xdt1 rail d1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdt2 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdt3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdt4 d3 d4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdt5 d4 d5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdt6 d5 d6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdt7 d6 d7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdt8 d7 d8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdt9 d8 d9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdt10 d9 tap vss sky130_fd_pr__res_high_po w=0.35 l=50
xdb1 tap d11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdb2 d11 d12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdb3 d12 d13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xdb4 d13 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xdct rail tap sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 2 to 5 against the resistors
xdcb tap vss sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3

* Regulation comparator, clocked, deciding while clk is low
* A continuous comparator at this current took about 10 ns to follow the rail, and the rail swung
* 0.2 V while it did. pMOS inputs, since an nMOS pair near 0.64 V did not decide in 2.5 ns at ss_cold.
xltail lt ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlin lx tap lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xlref ly ref lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xlpp lp lq lx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlpq lq lp ly vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xlnp lp lq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlnq lq lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlrp lp ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlrq lq ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlrx lx ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlry ly ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* output inverters, equal loads on both sides whatever the latch holds
* Driving the set-reset latch directly, the latch state loaded lp and lq unequally, and the
* comparator held each decision until the rail was 0.15 V past its target.
xlip1 lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlip2 lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xliq1 lqb lq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xliq2 lqb lq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* The latch's 0.1 ns edges reached the outputs through the gate overlaps and lifted them 0.19 V past
* vdd at ff_hot, so each output carries a small capacitor.
xlcp lpb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xlcq lqb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* latch, req high while the rail is below its target
* Written from vdd by one pfet on each side, since the floating middle of a stacked gate was kicked
* 0.25 V past the rails by its inputs.
xlset req lpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ flips the latch at ss_cold
xlclr reqb lqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xlk1n req reqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak beside the writers
xlk1p req reqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlk2n reqb req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlk2p reqb req vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xlhold1 req vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ against the writers' kick on the weakly held nodes
xlhold2 reqb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Ring common-mode detector, low at m1 once the mean of outp and outn passes cmref
* pMOS inputs, since an nMOS pair near 0.45 V starves its tail at ss_cold.
xmtail mt rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 2.6 uA, half the reference branch
xminp m1 outp mt vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ gates only on the outputs
xminn m1 outn mt vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmref my cmref mt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmdiode my my vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ long, for a small offset
xmmirror m1 my vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* bias sense, high at bb until the bias runs
* At ff_hot the detector's lvt devices leaked m1 down to mid-rail during the supply ramp, before the
* bias ran, and the boost turned on for 40 ns.
xbsense bb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 9 uA once the bias runs, three times the hold at ff_hot
xbhold bb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xblift bb vdd sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* holds m1 high while the bias is still off, and releases it about 150 ns after bb falls
* Held on throughout, this pull-up fought the tail and set the trip 50 mV above cmref. Released as bb
* fell, or too weak to beat the mirror's leakage, it let the boost run for 70 ns at ff_hot with the
* ring near 0 V, since cmref rises about 100 ns after the bias.
xbin1 bbn bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xbin2 bbn bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xhr1 bbn h1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr2 h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr3 h2 h3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr4 h3 h4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr5 h4 h5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr6 h5 h6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr7 h6 h7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr8 h7 h8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr9 h8 h9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr10 h9 h10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr11 h10 h11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr12 h11 h12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr13 h12 h13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xhr14 h13 hd vss sky130_fd_pr__res_high_po w=0.35 l=100
xhc hd vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, with 1.3 MOhm about 130 ns
xmhold m1 hd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ strong beside the mirror while cmref rises, no current once released
* The capacitor lifts m1 with vdd during the supply ramp. Held by a pull-up alone at ss_cold, m1
* floated, the inverter after it pulled it 0.4 V below vss, and the boost turned on with the ring at 0 V.
xmlift m1 vdd sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 10 fF, several times the inverter's gate
* cmok = nor(m1, bb)
xmokn1 cmok m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmokn2 cmok bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xmokp1 cmok m1 cmokp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xmokp2 cmokp bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Clock sampler
* cmok reaches run only through two transmission gates open on opposite clock levels, and a 60 nA
* leak pulls run low, so a stopped clock at either level turns the boost off, and the operating point
* with the clock held finds it off. pMOS passes alone could not pull run below their threshold.
xspass1 sm ckb cmok vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsnass1 sm ck cmok vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xspass2 run ck sm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsnass2 run ckb sm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xscap sm vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 10 fF, several times run, so each transfer lands near vdd
xsleak run vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsen1n runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsen1p runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xsen2n en runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xsen2p en runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* idle, high while the boost is off, for the transconductor's mode gate
xidlen idle en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xidlep idle en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1

* Rail limit, high at lim while the rail is above 1.44 times vdd
* 7/17 of vdd against 2/7 of the rail
xvt1 vdd v1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvt2 v1 v2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvt3 v2 v3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvt4 v3 v4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvt5 v4 v5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvt6 v5 v6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvt7 v6 v7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvt8 v7 v8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvt9 v8 v9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvt10 v9 vtap vss sky130_fd_pr__res_high_po w=0.35 l=50
xvb1 vtap v11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvb2 v11 v12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvb3 v12 v13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvb4 v13 v14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvb5 v14 v15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvb6 v15 v16 vss sky130_fd_pr__res_high_po w=0.35 l=50
xvb7 v16 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xvtail vt vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nf=1 $ 2.5 uA
xvinv lim vtap vt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xvinr vl tap vt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xvdiode vl vl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xvmirror lim vl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* pump enable, enp = nor(runb, lim)
xpen1 enp runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpen2 enp lim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpen3 enpp lim vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpen4 enp runb enpp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpenc enpp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Keeper, on while the boost is off
* With its gate at vdd it stays off, since the rail is never more than 0.8 V above vdd.
xkeep rail en vdd rail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Pump clock, clk gated by enp and req
xgn1 gb ck gn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgn2 gn1 enp gn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgn3 gn2 req vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* Small capacitors hold the middles of the stacked gates of this block within the rails.
xgc1 gn1 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xgc2 gn2 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xgp1 gb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgp2 gb enp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgp3 gb req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgin g gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xgip g gb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xgcg g vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 8 fF against the kicks of the nor gates it drives

* Non-overlapping bottom-plate phases, pa low and pb high while stopped
* Overlapping phases let each charging switch stay on while its capacitor rises, which returned
* the charge to vdd.
xna1 na gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ na = nor(gb, pb)
xna2 na pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* The input that moves last sits next to vdd in each pull-up stack. Beside the output, the pfet turning
* on drew the stack's middle down and coupled g 0.26 V below vss at ff_hot.
xna3 nap gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xna4 na pb nap vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xnb1 nb g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ nb = nor(g, pa)
xnb2 nb pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xnb3 nbp g vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xnb4 nb pa nbp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xnac nap vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xnbc nbp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xia1 nai na vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xia2 nai na vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xib1 nbi nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xib2 nbi nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
* transfer switch gates, a stage ahead of the bottom plates at both edges
* Each switch conducts as its flying node starts to rise, so that node never climbs far above the rail
* and forward biases its drain into the well on the rail. Gated after the bottom plate, the node rose
* 1 V above the rail first. Switching early costs no charge, since what the rail lends the capacitor
* at the start of the phase returns to it as the capacitor rises.
xsan sa na vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xsap sa na vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
xsbn sb nb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xsbp sb nb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nf=1
* bottom-plate drivers
xpan pa nai vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ edges near 0.5 ns, slow enough for the transfer switch to follow
xpap pa nai vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ slower rise, so the flying node stays near the rail
xpbn pb nbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpbp pb nbi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* Gate doubler
* Unloaded, so its nodes swing from vdd to nearly twice vdd and turn the charging switches fully on.
* Gated from the rail instead, they would stop near the rail less their threshold of about 1.3 V at
* ss_cold, 1.1 V in all.
xpxca ua pa sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, ten times the gates it drives
xpxcb ub pb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xpxna ua ub vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xpxnb ub ua vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* Doubler
xpca fa pa sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF, 0.13 pC a step at ss_cold, 60 mV on the rail at ff_hot
xpcb fb pb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xpna fa ub vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ recharges its capacitor to vdd within 2 ns at ss_cold
xpnb fb ua vdd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* transfer switches, gates at vss to conduct and at vdd to block, like the line drivers
xppa rail sa fa rail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ keeps pace with its capacitor's edge at ff_hot
xppb rail sb fb rail sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1

* Reservoir, from the rail to vdd, so that the rail follows every ramp of vdd
* Tied to vss, it left the rail below vdd through each ramp, and the keeper's source junction
* charged it, forward-biased.
xres1 rail vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.6 pF
xres2 rail vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends flarix_boost
