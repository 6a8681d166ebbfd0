* Estimated wire loads of the macro

* Plain capacitors to vss, since the kit has no wire device. They go once a level is drawn and extracted.
.subckt flarix_path_wires hp hn outp outn ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b s1 s2 s3 s4 s5 s6 clk vbn rail vss
* transconductor to core, 60 um of metal 2
chp hp vss 10f
chn hn vss 10f
* core to output pins, 100 um
coutp outp vss 15f
coutn outn vss 15f
* phase lines along six gates each, 120 um
cph1 ph1 vss 20f
cph2 ph2 vss 20f
cph3 ph3 vss 20f
cph4 ph4 vss 20f
cph5 ph5 vss 20f
cph6 ph6 vss 20f
cph1b ph1b vss 20f
cph2b ph2b vss 20f
cph3b ph3b vss 20f
cph4b ph4b vss 20f
cph5b ph5b vss 20f
cph6b ph6b vss 20f
* sequencer to generator, 40 um
cs1 s1 vss 5f
cs2 s2 vss 5f
cs3 s3 vss 5f
cs4 s4 vss 5f
cs5 s5 vss 5f
cs6 s6 vss 5f
* clock pin to sequencer, 80 um
cclk clk vss 10f
* bias line, 150 um
cvbn vbn vss 20f
* boosted rail, boost to generator, 100 um
crail rail vss 15f
.ends

.subckt flarix_top_wires vcmc vss
* common-mode control, 60 um
cvcmc vcmc vss 8f
.ends
