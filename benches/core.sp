Flarix extracted core alone on a Norton drive, response at 2 MHz at code 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=0 code=8 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.param window_scale=1 pass_hz=2meg stop_hz=10meg move_time=1n
* The receiver's drive, of which the core takes the ADC's switched load, the reference and the input
.include benches/drive.spice
.include benches/response_drive.inc

xcore hp hn outp outn ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b vdd 0 flarix_core

vsupply vdd 0 {vdd}

* Norton drive for the transconductor at code 8, from the gm and model benches at tt. Its values stay
* at every corner, where the core's own devices and capacitors move.
* Gm per output, 0.874 mS (gm bench at tt)
gdrivep 0 hp inp inn 0.874m
gdriven hn 0 inp inn 0.874m
* Loss at H, 10.2 uS a side (model bench's transconductor run), so G_H R is about 0.119
rlossp hp vcm 98k
rlossn hn vcm 98k
* Capacitance of the transconductor and CMFB at H, the 0.52 pF that CH leaves for them
clossp hp 0 0.52p
clossn hn 0 0.52p
* The CMFB's hold on the common mode of H, about 10 MHz on the ring's 6 pF. It senses the mean of both
* sides and so leaves the differential signal alone.
bholdp hp 0 i = 0.4m * ((v(hp) + v(hn)) / 2 - v(vcm))
bholdn hn 0 i = 0.4m * ((v(hp) + v(hn)) / 2 - v(vcm))

* Phase lines at the generator's levels and edges. The nfet lines swing from vss to the boost's
* regulated rail near 2.2 V, and the pfet lines from vss to vdd. Edges of 120 ps and a flat top of
* 4.44 ns give an on-time of 4.56 ns, as the phasegen bench read at tt before each line driver's pull-up
* got its own gate inverter (4.47 ns since), and a gap of 0.44 ns at half swing, 0.34 ns at a tenth. Phase k turns on 5 ns after phase k - 1, from 0.2 ns after a clock edge of
* the drive.
.param rail=2.2 edge=120p top=4.44n
vph1 ph1 0 pulse(0 {rail} 2.2n {edge} {edge} {top} 30n)
vph2 ph2 0 pulse(0 {rail} 7.2n {edge} {edge} {top} 30n)
vph3 ph3 0 pulse(0 {rail} 12.2n {edge} {edge} {top} 30n)
vph4 ph4 0 pulse(0 {rail} 17.2n {edge} {edge} {top} 30n)
vph5 ph5 0 pulse(0 {rail} 22.2n {edge} {edge} {top} 30n)
vph6 ph6 0 pulse(0 {rail} 27.2n {edge} {edge} {top} 30n)
vph1b ph1b 0 pulse({vdd} 0 2.2n {edge} {edge} {top} 30n)
vph2b ph2b 0 pulse({vdd} 0 7.2n {edge} {edge} {top} 30n)
vph3b ph3b 0 pulse({vdd} 0 12.2n {edge} {edge} {top} 30n)
vph4b ph4b 0 pulse({vdd} 0 17.2n {edge} {edge} {top} 30n)
vph5b ph5b 0 pulse({vdd} 0 22.2n {edge} {edge} {top} 30n)
vph6b ph6b 0 pulse({vdd} 0 27.2n {edge} {edge} {top} 30n)

.ic v(hp)=0.9 v(hn)=0.9 v(xcore.mp)=0.9 v(xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
* One run of the response bench's input, 2.6 us
set run_time = $&run_time
tran 0.1n $run_time
wrdata response_code8.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
