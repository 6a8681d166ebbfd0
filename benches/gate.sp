Flarix switch on-resistance and thin-oxide stress with the boosted phase lines
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/seq/flarix_seq.spice
.include spice/flarix_phasegen.spice
.include spice/flarix_boost.spice
.include spice/flarix_bias.spice
.include spice/flarix_core.spice
* .save lines for the stress measurement, written by make from this deck
.include build/stress/gate_save.spice
.save v(rail) v(vbn)

.param vdd=1.8

* Supplies
* The bias has its own source, so that vdd feeds the boost, generator and sequencer alone.
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}

* Clock and reset
vclk clock_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clock_source clk 50
vrst reset_source 0 pwl(0 0 14.5n 0 14.6n {vdd})
rrst reset_source rst_n 50

xbias vbn vdd_bias 0 flarix_bias
* 2 MHz channel
vbw bw 0 0
xseq clk rst_n bw s1 s2 s3 s4 s5 s6 vdd 0 flarix_seq
xgen s1 s2 s3 s4 s5 s6 ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b rail vdd 0 flarix_phasegen
xboost clk vbn outp outn rail boost_idle vdd 0 flarix_boost

* Ring common mode at the boost's sense inputs
voutp outp 0 0.9
voutn outn 0 0.9

* Wire loads as in flarix_path_wires
cwrail rail 0 15f
cw1 ph1 0 20f
cw2 ph2 0 20f
cw3 ph3 0 20f
cw4 ph4 0 20f
cw5 ph5 0 20f
cw6 ph6 0 20f
cw1b ph1b 0 20f
cw2b ph2b 0 20f
cw3b ph3b 0 20f
cw4b ph4b 0 20f
cw5b ph5b 0 20f
cw6b ph6b 0 20f

* One switch held between two levels 10 mV apart, read by the current through vb
.subckt gate_probe on onb vdd vss level=0.9
va a vss {level}
vb b vss {level + 0.01}
xgate a b on onb vdd vss flarix_core_gate
.ends gate_probe

* The core's 36 switches, six on each phase, at levels from 0.45 V to 1.35 V
xprobe0 ph1 ph1b vdd 0 gate_probe level=0.4500
xprobe1 ph2 ph2b vdd 0 gate_probe level=0.4757
xprobe2 ph3 ph3b vdd 0 gate_probe level=0.5014
xprobe3 ph4 ph4b vdd 0 gate_probe level=0.5271
xprobe4 ph5 ph5b vdd 0 gate_probe level=0.5529
xprobe5 ph6 ph6b vdd 0 gate_probe level=0.5786
xprobe6 ph1 ph1b vdd 0 gate_probe level=0.6043
xprobe7 ph2 ph2b vdd 0 gate_probe level=0.6300
xprobe8 ph3 ph3b vdd 0 gate_probe level=0.6557
xprobe9 ph4 ph4b vdd 0 gate_probe level=0.6814
xprobe10 ph5 ph5b vdd 0 gate_probe level=0.7071
xprobe11 ph6 ph6b vdd 0 gate_probe level=0.7329
xprobe12 ph1 ph1b vdd 0 gate_probe level=0.7586
xprobe13 ph2 ph2b vdd 0 gate_probe level=0.7843
xprobe14 ph3 ph3b vdd 0 gate_probe level=0.8100
xprobe15 ph4 ph4b vdd 0 gate_probe level=0.8357
xprobe16 ph5 ph5b vdd 0 gate_probe level=0.8614
xprobe17 ph6 ph6b vdd 0 gate_probe level=0.8871
xprobe18 ph1 ph1b vdd 0 gate_probe level=0.9129
xprobe19 ph2 ph2b vdd 0 gate_probe level=0.9386
xprobe20 ph3 ph3b vdd 0 gate_probe level=0.9643
xprobe21 ph4 ph4b vdd 0 gate_probe level=0.9900
xprobe22 ph5 ph5b vdd 0 gate_probe level=1.0157
xprobe23 ph6 ph6b vdd 0 gate_probe level=1.0414
xprobe24 ph1 ph1b vdd 0 gate_probe level=1.0671
xprobe25 ph2 ph2b vdd 0 gate_probe level=1.0929
xprobe26 ph3 ph3b vdd 0 gate_probe level=1.1186
xprobe27 ph4 ph4b vdd 0 gate_probe level=1.1443
xprobe28 ph5 ph5b vdd 0 gate_probe level=1.1700
xprobe29 ph6 ph6b vdd 0 gate_probe level=1.1957
xprobe30 ph1 ph1b vdd 0 gate_probe level=1.2214
xprobe31 ph2 ph2b vdd 0 gate_probe level=1.2471
xprobe32 ph3 ph3b vdd 0 gate_probe level=1.2729
xprobe33 ph4 ph4b vdd 0 gate_probe level=1.2986
xprobe34 ph5 ph5b vdd 0 gate_probe level=1.3243
xprobe35 ph6 ph6b vdd 0 gate_probe level=1.3500

.control
set num_threads=1
set filetype=binary
* The rail is up by 100 ns at every corner, and readings come from the three cycles after it.
tran 20p 200n
write gate.raw
.endc
.end
