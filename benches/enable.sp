Flarix boost enable after a 200 ns supply ramp in the 1 MHz channel, code 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=1 code=8 reset_release=200n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.include spice/flarix_top.spice
.include benches/drive.spice
.save v(vdd) v(outp) v(outn) v(xdut.hp) v(xdut.hn) v(xdut.xpath.xboost.en) v(xdut.xpath.xboost.enp) v(xdut.xpath.xboost.m1) v(xdut.xpath.xboost.cmref)

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 bw vcm vdd 0 flarix_top

* rst_n rises at 200 ns, the end of the ramp and the latest moment the pin table allows.
* bw is high, since the ring charges the outputs more slowly at fS = 100 MHz and trips the detector
* about 90 ns later than in the 2 MHz channel, about 440 ns after the ramp at ss_cold. The run ends 1 us
* after the ramp, where the output common mode is read over the last of the ADC's 200 ns periods.
vsupply vdd 0 pwl(0 0 200n {vdd})
vsignalp sourcep 0 0.8
vsignaln sourcen 0 0.8

.control
set num_threads=1
set filetype=binary
* No distortion is read here, and the enable time and common mode held within 0.02 ns and 0.02 mV of a
* 0.1 ns step limit at tt.
tran 0.5n 1.2u
write enable.raw
.endc
.end
