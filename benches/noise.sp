Flarix input-referred noise estimate from the transconductor and the switched-capacitor resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include spice/flarix_bias.spice
.include spice/flarix_gm.spice
.include spice/flarix_cmfb.spice
.include benches/ring_standin.spice
.options sparse

* ngspice has no periodic noise analysis, so the ring is stood in for by its DC resistance R = 1/(fS CS)
* between the H nodes and by its capacitance CH on each. This is an estimate and is printed as one.
xbias vbn vdd 0 flarix_bias
* boost_idle low, the mode gate's ramp in place as with the boost running
xgm inp inn hp hn vbn vcmc t0 t1 t2 t3 bw 0 vdd 0 flarix_gm
xcmfb hp hn vcm vbn vcmc bw vdd 0 flarix_cmfb
xring hp hn 0 flarix_ring_standin

vsupply vdd 0 {vdd}
vreference vcm 0 0.9
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 {vdd}
* 2 MHz channel
vbw bw 0 0

* The source resistance is made noiseless, so the figure is the macro's own.
vcommon common 0 0.8
vsignal sourcep common dc 0 ac 1
rsourcep sourcep inp 1k noisy=0
rsourcen common inn 1k noisy=0

.control
set num_threads=1
noise v(hp,hn) vsignal dec 20 10k 2meg
setplot noise2
let input_uvrms = inoise_total * 1e6
print input_uvrms
let output_uvrms = onoise_total * 1e6
print output_uvrms
.endc
.end
