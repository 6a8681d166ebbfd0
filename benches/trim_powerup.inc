* Production trim from power-up
* The supply rises over supply_ramp, which flarix.trim sets, with the clock running from the start and
* rst_n rising at the ramp's end. Code 8 and the first level of the step are on the pins before the
* ramp, and the search counts its time from the ramp's end, as a tester does.
.param code=8 reset_release={supply_ramp} vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 bw vcm vdd 0 flarix_top

vsupply vdd 0 pwl(0 0 {supply_ramp} {vdd})

* DC step in series with the tone, both set by the tester
vstepp sourcep tonep dc 0.805
vstepn sourcen tonen dc 0.795
vtonep tonep 0 sin(0 0 1meg)
vtonen tonen 0 sin(0 0 1meg)
