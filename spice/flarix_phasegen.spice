* Six non-overlapping switch phases and their complements from the one-hot sequencer states.
* Switch K conducts while phK is high or phKb is low. Phase K may turn on (phK rise, phKb fall)
* only once phase K-1 is off on both lines (ph(K-1) low and ph(K-1)b high), sensed at the lines
* themselves, so the gap includes the drivers and the real gate load. Turn-off follows sK alone.
* The nfet line phK swings from vss to the boosted rail, the pfet line phKb from vss to vdd.
* The slice node names fb, enb, en and en2b are set by the nodeset that flarix.seqnet writes,
* so renaming them breaks the held-clock operating points.

.subckt flarix_phasegen_slice s pprev pprevb ph phb rail vdd vss
* Previous phase sensed at its line through a clamp
* The clamp passes the line below vdd less its threshold, and the keeper lifts fbi to vdd while the
* line is high, so no thin gate sees the rail. A thick-oxide inverter on the line instead coupled
* each boosted edge into fb, 0.3 V below vss and 0.15 V above vdd.
xfbc pprev vdd fbi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ light load on the line
xfbk fbi fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ weak beside the clamp
xfbn fb fbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ short, so its gate couples little of each edge into fb
xfbp fb fbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ twice the nfet for even edges

* Enable when s high, previous nfet line low, previous pfet line high
xna1 enb fb na1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stack of three, latest input next to the output
xna2 na1 pprevb na2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xna3 na2 s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpa1 enb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpa2 enb pprevb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
xpa3 enb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ turn-off path, sets the end of the on-time

* Split to the two lines
xin1 en enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ fanout about four into the three chains
xip1 en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
xin2 en2b en vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ about 5 fF of pull-down gate
xip2 en2b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1 $ rises ahead of en2p
* The thick pfet's gate rises after the pull-down's, so the pull-down already conducts when the
* pfet's channel and overlap charge reach the line. With one gate node for both, that charge lifted
* the line about 38 mV above the rail at ff_hot, above vdd while the rail still sat below it.
xin3 en2p en vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nf=1 $ about 15 fF of thick gate, fast turn-on
xip3 en2p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ weak, slow turn-off

* Complement line driver
xdpn phb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ about 60 fF of pfet gates and wire, 10 to 90% edges 80 to 150 ps at tt
xdpp phb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Phase line driver from the rail
* The thick pfet is off with its gate at vdd, since the rail is at most 0.8 V above vdd and its
* threshold is near 1 V. The cascode holds the lower nfet below vdd while the line is at the rail.
xdnp ph en2p rail rail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ about 45 fF of nfet gates and wire
xdnc ph vdd dnc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ cascode
xdnn dnc en2b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
.ends flarix_phasegen_slice

.subckt flarix_phasegen s1 s2 s3 s4 s5 s6 ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b rail vdd vss
xslice1 s1 ph6 ph6b ph1 ph1b rail vdd vss flarix_phasegen_slice
xslice2 s2 ph1 ph1b ph2 ph2b rail vdd vss flarix_phasegen_slice
xslice3 s3 ph2 ph2b ph3 ph3b rail vdd vss flarix_phasegen_slice
xslice4 s4 ph3 ph3b ph4 ph4b rail vdd vss flarix_phasegen_slice
xslice5 s5 ph4 ph4b ph5 ph5b rail vdd vss flarix_phasegen_slice
xslice6 s6 ph5 ph5b ph6 ph6b rail vdd vss flarix_phasegen_slice
.ends flarix_phasegen
