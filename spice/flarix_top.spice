* Flarix macro

* Everything but the common-mode feedback sits in flarix_path, so that the cmloop bench can open the
* loop at vcmc with the same wiring as the macro.
.subckt flarix_path inp inn hp hn outp outn clk rst_n t0 t1 t2 t3 bw vbn vcmc vdd vss
xbias vbn vdd vss flarix_bias
xgm inp inn hp hn vbn vcmc t0 t1 t2 t3 bw boost_idle vdd vss flarix_gm
xcore hp hn outp outn ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b vdd vss flarix_core
xgenerator s1 s2 s3 s4 s5 s6 ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b rail vdd vss flarix_phasegen
xboost clk vbn outp outn rail boost_idle vdd vss flarix_boost
xseq clk rst_n bw s1 s2 s3 s4 s5 s6 vdd vss flarix_seq
xwires hp hn outp outn ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b s1 s2 s3 s4 s5 s6 clk vbn rail vss flarix_path_wires
.ends

.subckt flarix_top inp inn outp outn clk rst_n t0 t1 t2 t3 bw vcm vdd vss
xpath inp inn hp hn outp outn clk rst_n t0 t1 t2 t3 bw vbn vcmc vdd vss flarix_path
xcmfb hp hn vcm vbn vcmc bw vdd vss flarix_cmfb
xwires vcmc vss flarix_top_wires
.ends

.include flarix_wires.spice
