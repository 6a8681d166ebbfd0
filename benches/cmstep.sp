Flarix output common mode after a 50 mV step of the reference, clock running, code 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 code=8 reset_release=20n vcm_level=0.9 reference_step=0.05 clock_on=1 reset_start=0
.include spice/flarix_top.spice
.include benches/drive.spice

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 vcm vdd 0 flarix_top

vsupply vdd 0 {vdd}
vsignalp sourcep 0 0.8
vsignaln sourcen 0 0.8

.control
set num_threads=1
save v(outp) v(outn)
* the step comes at 1.5 us, once the ring has settled
tran 0.1n 3u
let common = (v(outp) + v(outn)) / 2
meas tran step_end avg common from=2.85u to=3u
meas tran step_peak max common from=1.5u to=3u
let deviation = abs(common - step_end)
meas tran settled_at when deviation=2.5m fall=last from=1.5u to=3u
let cm_step_settle_ns = (settled_at - 1.51u) * 1e9
let cm_step_overshoot_mv = (step_peak - step_end) * 1000
let cm_step_mv = (step_end - 0.9) * 1000
print cm_step_settle_ns cm_step_overshoot_mv cm_step_mv
.endc
.end
