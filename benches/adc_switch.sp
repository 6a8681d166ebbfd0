Flarix bench ADC's switches, their on-resistance and the charge that they kick into the output
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=0 code=8 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=0 reset_start=0 probe=1u
.include benches/drive.spice

vsupply vdd 0 {vdd}
voutp outp 0 0.9
voutn outn 0 0.9
* On-resistance from the drop that a small current makes across the top switch, tracking
iprobe 0 adc_top {probe}

.control
set num_threads=1
dc voutp 0.5 1.3 0.01
let ron = (v(adc_top) - v(outp)) / 1u
meas dc ron_largest max ron
let ron_max_kohm = ron_largest / 1000
print ron_max_kohm
* Charge that the switches put into each output at the ADC's hold edge at 152 ns, both outputs at 0.9 V, clock running
alterparam clock_on = 1
alterparam probe = 0
reset
tran 10p 200n
let kicked = integ(i(voutp))
meas tran kick_before find kicked at=150n
meas tran kick_after find kicked at=155n
let gate_n = integ(i(vtrack))
meas tran gate_n_before find gate_n at=150n
meas tran gate_n_after find gate_n at=155n
let gate_p = integ(-i(vhold))
meas tran gate_p_before find gate_p at=150n
meas tran gate_p_after find gate_p at=155n
* Both gates of a line are on its source, so each device takes half.
let kick_fc = (kick_after - kick_before) * 1e15
let gate_charge_n_fc = (gate_n_after - gate_n_before) * 1e15 / 2
let gate_charge_p_fc = (gate_p_after - gate_p_before) * 1e15 / 2
print kick_fc gate_charge_n_fc gate_charge_p_fc
.endc
.end
