Flarix output common mode through a change of bw with the clock running, code 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=0 code=8 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.csparam vdd_level={vdd}
.include spice/flarix_top.spice
.include benches/drive.spice

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 bw vcm vdd 0 flarix_top

vsupply vdd 0 {vdd}
vsignalp sourcep 0 0.8
vsignaln sourcen 0 0.8

.ic v(xdut.hp)=0.9 v(xdut.hn)=0.9 v(xdut.xpath.xcore.mp)=0.9 v(xdut.xpath.xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(bw) v(hold) v(vdd)
* bw rises at 552 ns and falls at 1752 ns, each time where the ADC starts to hold, so that the ADC's
* period changes with it at a whole period of either rate. Each stop lies 1 ns before its change, and
* tests for time past it, since a stop on equality can be missed.
* No distortion is read here.
stop when time ge 551n
tran 0.5n 2552n
alter vbw dc = $&vdd_level
alter @vtrack[pulse] = [ $&vdd_level 0 552n 100p 100p 99.9n 200n ]
alter @vhold[pulse] = [ 0 $&vdd_level 552n 100p 100p 99.9n 200n ]
delete all
stop when time ge 1751n
resume
alter vbw dc = 0
alter @vtrack[pulse] = [ $&vdd_level 0 1752n 100p 100p 49.9n 100n ]
alter @vhold[pulse] = [ 0 $&vdd_level 1752n 100p 100p 49.9n 100n ]
delete all
resume
rusage traniter tranpoints
wrdata modechange.txt v(outp) v(outn) v(bw) v(hold) v(vdd)
.endc
.end
