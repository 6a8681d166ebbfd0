* Filter core alone for the model: capacitance of each ring node and sampling unit, gates and wiring included
* Every gate is held open, and every net sits on its own source at the common mode. One source at a
* time carries the AC drive, so each reading is a net's whole capacitance to everything held.
* The unit nets are reached inside the core by their hierarchical names.

vsupply vdd 0 {vdd}
vph1 ph1 0 0
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0
vph5 ph5 0 0
vph6 ph6 0 0
vph1b ph1b 0 {vdd}
vph2b ph2b 0 {vdd}
vph3b ph3b 0 {vdd}
vph4b ph4b 0 {vdd}
vph5b ph5b 0 {vdd}
vph6b ph6b 0 {vdd}

xcore hp hn outp outn ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b vdd 0 flarix_core
* estimated wiring outside the core, as in the macro
xwires hp hn outp outn ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b 0 0 0 0 0 0 0 0 0 0 flarix_path_wires

vhp hp 0 dc 0.9 ac 0
vmp xcore.mp 0 dc 0.9 ac 0
voutp outp 0 dc 0.9 ac 0
vhn hn 0 dc 0.9 ac 0
vmn xcore.mn 0 dc 0.9 ac 0
voutn outn 0 dc 0.9 ac 0
vunit0 xcore.unit0 0 dc 0.9 ac 0
vunit1 xcore.unit1 0 dc 0.9 ac 0
vunit2 xcore.unit2 0 dc 0.9 ac 0
vunit3 xcore.unit3 0 dc 0.9 ac 0
vunit4 xcore.unit4 0 dc 0.9 ac 0
vunit5 xcore.unit5 0 dc 0.9 ac 0

* ADC sampling capacitor of the receiver's drive, its size set by the bench
xadc adc_top adc_bottom sky130_fd_pr__cap_mim_m3_1 w={adc_w} l={adc_l}
vadc adc_top 0 dc 0.9 ac 0
vadc_bottom adc_bottom 0 dc 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach net hp mp outp hn mn outn unit0 unit1 unit2 unit3 unit4 unit5 adc
  alter v{$net} acmag = 1
  ac dec 1 100k 1meg
  wrdata model_core_{$net}.txt v{$net}#branch
  destroy all
  alter v{$net} acmag = 0
end
.endc
