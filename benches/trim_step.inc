* DC differential step of the production trim, reversed halfway
.param reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 vcm vdd 0 flarix_top

vsupply vdd 0 {vdd}
vstepp sourcep 0 pwl(0 0.8 20n 0.8 21n 0.805 1.2u 0.805 1.201u 0.795)
vstepn sourcen 0 pwl(0 0.8 20n 0.8 21n 0.795 1.2u 0.795 1.201u 0.805)

.ic v(xdut.hp)=0.9 v(xdut.hn)=0.9 v(xdut.xpath.xcore.mp)=0.9 v(xdut.xpath.xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 0.1n 2.4u
let input = v(inp) - v(inn)
let output = v(outp) - v(outn)
* five sequencer cycles at the end of each level
meas tran vin_high avg input from=1.05u to=1.2u
meas tran vout_high avg output from=1.05u to=1.2u
meas tran vin_low avg input from=2.25u to=2.4u
meas tran vout_low avg output from=2.25u to=2.4u
.endc
