Flarix core alone under Norton drive

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/flarix_core.spice

* The corner header sets vdd and the temperature.
vdd vdd 0 {vdd}
vss vss 0 0

xcore hp hn outp outn ph1 ph2 ph3 ph4 ph5 ph6 ph1b ph2b ph3b ph4b ph5b ph6b vdd vss flarix_core

* Six phases, one 5 ns slot each, 200 ps gap, 100 ps edges, 50 Ohm source
vph1 sph1 0 pulse(0 {vdd} 0n 100p 100p 4.6n 30n)
vph2 sph2 0 pulse(0 {vdd} 5n 100p 100p 4.6n 30n)
vph3 sph3 0 pulse(0 {vdd} 10n 100p 100p 4.6n 30n)
vph4 sph4 0 pulse(0 {vdd} 15n 100p 100p 4.6n 30n)
vph5 sph5 0 pulse(0 {vdd} 20n 100p 100p 4.6n 30n)
vph6 sph6 0 pulse(0 {vdd} 25n 100p 100p 4.6n 30n)
vph1b sph1b 0 pulse({vdd} 0 0n 100p 100p 4.6n 30n)
vph2b sph2b 0 pulse({vdd} 0 5n 100p 100p 4.6n 30n)
vph3b sph3b 0 pulse({vdd} 0 10n 100p 100p 4.6n 30n)
vph4b sph4b 0 pulse({vdd} 0 15n 100p 100p 4.6n 30n)
vph5b sph5b 0 pulse({vdd} 0 20n 100p 100p 4.6n 30n)
vph6b sph6b 0 pulse({vdd} 0 25n 100p 100p 4.6n 30n)
rph1 sph1 ph1 50
rph2 sph2 ph2 50
rph3 sph3 ph3 50
rph4 sph4 ph4 50
rph5 sph5 ph5 50
rph6 sph6 ph6 50
rph1b sph1b ph1b 50
rph2b sph2b ph2b 50
rph3b sph3b ph3b 50
rph4b sph4b ph4b 50
rph5b sph5b ph5b 50
rph6b sph6b ph6b 50

* Transconductor as Norton sources, equal and opposite currents into hp and hn.
* Each run below sets them with alter.
iinp vss hp sin(0 0 1meg)
iinn hn vss sin(0 0 1meg)

* Loss at H, G_H R = 0.15 per side, about 83 kOhm to 0.9 V.
* Both sides act on the differential signal, so the DC transimpedance is R / 1.075.
vloss hloss 0 0.9
xlossp hp hloss vss sky130_fd_pr__res_high_po w=1 l=255
xlossn hn hloss vss sky130_fd_pr__res_high_po w=1 l=255

* Transconductor drains and CMFB sense with its bypass, 0.52 pF per H node
xcgmp hp vss sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9
xcgmn hn vss sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9

* ADC sampling capacitor, 1 pF differential
xcadc outp outn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Ring and sampling units start at the common mode.
.ic v(hp)=0.9 v(hn)=0.9 v(xcore.mp)=0.9 v(xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9
+ v(xcore.unit0)=0.9 v(xcore.unit1)=0.9 v(xcore.unit2)=0.9 v(xcore.unit3)=0.9 v(xcore.unit4)=0.9 v(xcore.unit5)=0.9

.control
set num_threads=1
save hp hn outp outn

* Tones are read by Fourier sums over whole periods, 10 uA per side. The complex pair
* decays with 2RC, about 155 ns, so the start transient is below 1e-4 after 1.5 us.

* DC transimpedance from a 10 uA step, mean over 50 whole clock cycles
alter @iinp[sin] = [ 10e-6 0 1e6 ]
alter @iinn[sin] = [ 10e-6 0 1e6 ]
tran 200p 3u
let vd = v(outp) - v(outn)
meas tran vdc avg vd from=1.5u to=3u
let zdc = vdc / 10e-6
set zdc = "$&zdc"
destroy all

* 2 MHz, three whole periods after 1.5 us
alter @iinp[sin] = [ 0 10e-6 2e+06 ]
alter @iinn[sin] = [ 0 10e-6 2e+06 ]
tran 200p 3u
let vd = v(outp) - v(outn)
let ys = vd * sin(2 * pi * 2e+06 * time)
let yc = vd * cos(2 * pi * 2e+06 * time)
meas tran dsi integ ys from=1.5u to=3u
meas tran dco integ yc from=1.5u to=3u
let z2 = 2 * sqrt(dsi * dsi + dco * dco) / 1.5e-6 / 10e-6
set z2 = "$&z2"
destroy all

* 10 MHz, fifteen whole periods after 1.5 us
alter @iinp[sin] = [ 0 10e-6 1e+07 ]
alter @iinn[sin] = [ 0 10e-6 1e+07 ]
tran 200p 3u
let vd = v(outp) - v(outn)
let ys = vd * sin(2 * pi * 1e+07 * time)
let yc = vd * cos(2 * pi * 1e+07 * time)
meas tran dsi integ ys from=1.5u to=3u
meas tran dco integ yc from=1.5u to=3u
let z10 = 2 * sqrt(dsi * dsi + dco * dco) / 1.5e-6 / 10e-6
set z10 = "$&z10"
destroy all

* 1 MHz, one whole period after 2 us, at H and at the output
alter @iinp[sin] = [ 0 10e-6 1e+06 ]
alter @iinn[sin] = [ 0 10e-6 1e+06 ]
tran 200p 3u
let vd = v(outp) - v(outn)
let ys = vd * sin(2 * pi * 1e+06 * time)
let yc = vd * cos(2 * pi * 1e+06 * time)
meas tran dsi integ ys from=2u to=3u
meas tran dco integ yc from=2u to=3u
let z1 = 2 * sqrt(dsi * dsi + dco * dco) / 1e-6 / 10e-6
set z1 = "$&z1"
let vh = v(hp) - v(hn)
let hs = vh * sin(2 * pi * 1e6 * time)
let hc = vh * cos(2 * pi * 1e6 * time)
meas tran hsi integ hs from=2u to=3u
meas tran hco integ hc from=2u to=3u
let h1 = 2 * sqrt(hsi * hsi + hco * hco) / 1e-6 / 10e-6
set h1 = "$&h1"
destroy all

* Figures
let zdc_kohm = $zdc / 1000
let resp_2mhz_db = 20 * log10($z2 / $zdc)
let rej_10mhz_db = -20 * log10($z10 / $zdc)
let h_to_out_1mhz = $h1 / $z1
let resp_1mhz_db = 20 * log10($z1 / $zdc)
echo "zdc_kohm = $&zdc_kohm"
echo "resp_2mhz_db = $&resp_2mhz_db"
echo "rej_10mhz_db = $&rej_10mhz_db"
echo "h_to_out_1mhz = $&h_to_out_1mhz"
echo "resp_1mhz_db = $&resp_1mhz_db"
.endc
.end
