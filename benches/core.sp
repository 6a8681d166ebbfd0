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
set wr_singlescale
set wr_vecnames
save hp hn outp outn

* 10 uA a side, a step and then tones, each run read over whole periods by flarix.post.
* The complex pair decays with 2RC, about 155 ns, so the start transient is below 1e-4 after 1.5 us.
alter @iinp[sin] = [ 10e-6 0 1e6 ]
alter @iinn[sin] = [ 10e-6 0 1e6 ]
tran 200p 3u
wrdata core_step.txt v(hp) v(hn) v(outp) v(outn)
destroy all

foreach megahertz 1 2 10
  let frequency = $megahertz * 1e6
  alter @iinp[sin] = [ 0 10e-6 $&frequency ]
  alter @iinn[sin] = [ 0 10e-6 $&frequency ]
  tran 200p 3u
  wrdata core_tone{$megahertz}mhz.txt v(hp) v(hn) v(outp) v(outn)
  destroy all
end
.endc
.end
