Flarix whole circuit at code 8 with a 500 kHz tone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=0 code=8 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.include spice/flarix_top.spice
.include benches/drive.spice

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 bw vcm vdd 0 flarix_top

vsupply vdd 0 {vdd}

* 50 mVpp differential at 0.8 V common mode
vsignalp sourcep 0 sin(0.8 12.5m 500k)
vsignaln sourcen 0 sin(0.8 -12.5m 500k)

* ring starts at the output common mode
.ic v(xdut.hp)=0.9 v(xdut.hn)=0.9 v(xdut.xpath.xcore.mp)=0.9 v(xdut.xpath.xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) vsupply#branch
* The gain is fitted over the last microsecond, half a period of the tone.
tran 0.5n 1.5u
rusage traniter tranpoints
* 33 whole sequencer cycles at the end of the run
meas tran supply_current avg i(vsupply) from=0.51u to=1.5u
let idd_ma = -supply_current * 1000
print idd_ma
wrdata function.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
