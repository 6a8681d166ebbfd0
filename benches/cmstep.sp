Flarix output common mode after a 50 mV step of the reference, clock running, code 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=0 code=8 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.param step_at=800n
.include spice/flarix_top.spice
.include benches/drive.spice

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 bw reference vdd 0 flarix_top

* The reference with its 50 mV step, earlier than the drive's own, which stays unloaded
vstep reference 0 pwl(0 {vcm_level} {step_at} {vcm_level} {step_at + 10n} {vcm_level + 50m})

vsupply vdd 0 {vdd}
vsignalp sourcep 0 0.8
vsignaln sourcen 0 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* The common mode starts from the operating point up to 110 mV off at the corners, so the step comes
* at 800 ns. At 400 ns it was still 13 mV from its level at ff_hot.
tran 0.5n 1.6u
rusage traniter tranpoints
wrdata cmstep.txt v(outp) v(outn)
.endc
.end
