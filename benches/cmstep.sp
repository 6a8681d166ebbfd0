Flarix output common mode after a 50 mV step of the reference, clock running, code 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 code=8 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.param step_at=400n
.include spice/flarix_top.spice
.include benches/drive.spice

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 reference vdd 0 flarix_top

* 50 mV onto the held reference, earlier than the drive's own step
vstep reference vcm pwl(0 0 {step_at} 0 {step_at + 10n} 50m)

vsupply vdd 0 {vdd}
vsignalp sourcep 0 0.8
vsignaln sourcen 0 0.8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
* the step comes at 400 ns, once the ring has settled
tran 0.5n 1.2u
rusage traniter tranpoints
wrdata cmstep.txt v(outp) v(outn)
.endc
.end
