Flarix rail against vdd through a 2 us supply ramp with rst_n high throughout
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/seq/flarix_seq.spice
.include spice/flarix_phasegen.spice
.include spice/flarix_boost.spice
.include spice/flarix_bias.spice
* .save lines of the rail's wells, written by make from this deck
.include build/rail/railramp_save.spice
.save v(rail) v(vdd)

.param vdd=1.8

* One supply for the bias, boost, generator and sequencer
vdd vdd 0 pwl(0 0 2u {vdd})

* Clock, and rst_n high with vdd throughout
vclk clock_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clock_source clk 50
rrst vdd rst_n 50

xbias vbn vdd 0 flarix_bias
* 2 MHz channel
vbw bw 0 0
xseq clk rst_n bw s1 s2 s3 s4 s5 s6 vdd 0 flarix_seq
xgen s1 s2 s3 s4 s5 s6 ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b rail vdd 0 flarix_phasegen
xboost clk vbn outp outn rail boost_idle vdd 0 flarix_boost

* Ring common mode at the boost's sense inputs, where it enables the boost earliest
voutp outp 0 0.9
voutn outn 0 0.9
cwrail rail 0 15f

* Switch gates on each line, source and drain at mid-rail, as in the phasegen bench
vmid vmid 0 pwl(0 0 2u {vdd / 2})
.subckt nload g vmid vss
xm1 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm2 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm3 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm4 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm5 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xm6 vmid g vmid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
cw g vss 20f
.ends nload
.subckt pload g vmid vbp
xm1 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm2 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm3 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm4 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm5 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xm6 vmid g vmid vbp sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
cw g 0 20f
.ends pload
xln1 ph1 vmid 0 nload
xln2 ph2 vmid 0 nload
xln3 ph3 vmid 0 nload
xln4 ph4 vmid 0 nload
xln5 ph5 vmid 0 nload
xln6 ph6 vmid 0 nload
xlp1 ph1b vmid vdd pload
xlp2 ph2b vmid vdd pload
xlp3 ph3b vmid vdd pload
xlp4 ph4b vmid vdd pload
xlp5 ph5b vmid vdd pload
xlp6 ph6b vmid vdd pload

.control
set num_threads=1
set filetype=binary
tran 0.1n 2.3u
write railramp.raw
.endc
.end
