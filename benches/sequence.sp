Flarix sequencer alone at 200 MHz in each channel, each output loaded as by a generator slice
.include build/seq/flarix_seq.spice
.param vdd=1.8

vdd vdd 0 {vdd}

* Clock and reset
vclk clock_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclk clock_source clk 50
vrst reset_source 0 pwl(0 0 14.5n 0 14.6n {vdd})
rrst reset_source rst_n 50

* One sequencer in each channel, on the same clock and reset
vbw_low bw_low 0 0
vbw_high bw_high 0 {vdd}
xseq clk rst_n bw_low s1 s2 s3 s4 s5 s6 vdd 0 flarix_seq
xseq_1mhz clk rst_n bw_high s1_1mhz s2_1mhz s3_1mhz s4_1mhz s5_1mhz s6_1mhz vdd 0 flarix_seq

* A generator slice's input: the lowest nfet of its enable stack and its turn-off pull-up, and 40 um of wire
.subckt slice_input s vdd vss
xn vss s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xp vdd s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
cwire s vss 5f
.ends slice_input

xload1 s1 vdd 0 slice_input
xload2 s2 vdd 0 slice_input
xload3 s3 vdd 0 slice_input
xload4 s4 vdd 0 slice_input
xload5 s5 vdd 0 slice_input
xload6 s6 vdd 0 slice_input
xload1_1mhz s1_1mhz vdd 0 slice_input
xload2_1mhz s2_1mhz vdd 0 slice_input
xload3_1mhz s3_1mhz vdd 0 slice_input
xload4_1mhz s4_1mhz vdd 0 slice_input
xload5_1mhz s5_1mhz vdd 0 slice_input
xload6_1mhz s6_1mhz vdd 0 slice_input

.control
set num_threads=1
set filetype=binary
save v(clk) v(rst_n) v(vdd) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6)
save v(s1_1mhz) v(s2_1mhz) v(s3_1mhz) v(s4_1mhz) v(s5_1mhz) v(s6_1mhz)
* Reset released at 14.5 ns, then two synchroniser cycles and over two whole sequences in the 1 MHz channel
tran 10p 160n
write sequence.raw
.endc
.end
