Kit inverter chains, stress across the middle inv_1 when it switches
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vin source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)

* Kit edges into both inv_4
xshape source 0 0 vdd vdd shaped sky130_fd_sc_hd__inv_1

* inv_4, middle inv_1, one inv_1
xdrive_one shaped 0 0 vdd vdd a_one sky130_fd_sc_hd__inv_4
xmiddle_one a_one 0 0 vdd vdd y_one sky130_fd_sc_hd__inv_1
xload_one y_one 0 0 vdd vdd end_one sky130_fd_sc_hd__inv_1

* inv_4, middle inv_1, four inv_1
xdrive_four shaped 0 0 vdd vdd a_four sky130_fd_sc_hd__inv_4
xmiddle_four a_four 0 0 vdd vdd y_four sky130_fd_sc_hd__inv_1
xload_four1 y_four 0 0 vdd vdd end_four1 sky130_fd_sc_hd__inv_1
xload_four2 y_four 0 0 vdd vdd end_four2 sky130_fd_sc_hd__inv_1
xload_four3 y_four 0 0 vdd vdd end_four3 sky130_fd_sc_hd__inv_1
xload_four4 y_four 0 0 vdd vdd end_four4 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) v(a_one) v(y_one) v(a_four) v(y_four)
* Two clock periods after the first edge; 2 ps steps resolve the kit's 30 ps edges.
tran 2p 12n
* Gate to source, gate to drain and drain to source of the middle inv_1's nfet (source vss) and pfet (source vdd)
let one_load_stress_v = 0
let four_load_stress_v = 0
let one_gs_n = vecmax(abs(v(a_one)))
let one_gd = vecmax(abs(v(a_one) - v(y_one)))
let one_ds_n = vecmax(abs(v(y_one)))
let one_gs_p = vecmax(abs(v(a_one) - v(vdd)))
let one_ds_p = vecmax(abs(v(y_one) - v(vdd)))
let four_gs_n = vecmax(abs(v(a_four)))
let four_gd = vecmax(abs(v(a_four) - v(y_four)))
let four_ds_n = vecmax(abs(v(y_four)))
let four_gs_p = vecmax(abs(v(a_four) - v(vdd)))
let four_ds_p = vecmax(abs(v(y_four) - v(vdd)))
foreach size $&one_gs_n $&one_gd $&one_ds_n $&one_gs_p $&one_ds_p
  if $size > one_load_stress_v
    let one_load_stress_v = $size
  end
end
foreach size $&four_gs_n $&four_gd $&four_ds_n $&four_gs_p $&four_ds_p
  if $size > four_load_stress_v
    let four_load_stress_v = $size
  end
end
print one_load_stress_v
print four_load_stress_v
print one_gs_n one_gd one_ds_n one_gs_p one_ds_p
print four_gs_n four_gd four_ds_n four_gs_p four_ds_p
.endc
.end
