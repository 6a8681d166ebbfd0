* Receiver-side drive of the macro

* clock through 50 Ohm, reset released after a few cycles
vclock clock_source 0 pulse(0 {vdd * clock_on} 2n 100p 100p 2.4n 5n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 {vdd * reset_start} {reset_release} {vdd * reset_start} {reset_release + 100p} {vdd})
rreset reset_source rst_n 50

* trim code on ideal levels
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 t2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 t3 0 {vdd * floor(code / 8)}

* channel on an ideal level, high for the 1 MHz channel
vbw bw 0 {vdd * bw}

* ADC reference
vreference vcm 0 pwl(0 {vcm_level} 1.5u {vcm_level} 1.51u {vcm_level + reference_step})

* ADC sampling capacitor, fS / 20, tracking half of each period from clock edges
* 10 MS/s in the 2 MHz channel and 5 MS/s in the 1 MHz channel. It floats while it holds and returns
* with the charge of its last sample, since the converter senses it without moving that charge. With
* the clock stopped it stays tracking.
.param adc_period={100n * (1 + bw)}
vtrack track_source 0 pulse({vdd} {vdd * (1 - clock_on)} 52n 100p 100p {adc_period / 2 - 100p} {adc_period})
vhold hold_source 0 pulse(0 {vdd * clock_on} 52n 100p 100p {adc_period / 2 - 100p} {adc_period})
rtrack track_source track 50
rhold hold_source hold 50
xadc adc_top adc_bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
* ADC switches, 0.86 kOhm worst at ss_cold from 0.5 V to 1.3 V, so 50 ns is about 29 time constants
* A third of this width, 3 kOhm at ss_cold, settled to only eight time constants, and the charge that its
* signal-dependent settling returned at each reconnection put the output's HD3 at -49 dBc at code 14.
* Both devices of a gate share one length, and the nfet takes half the pfet's width because its overdrive
* at the 0.9 V common mode is the larger, so that the charges the two release cancel there. The switches
* put -3.8 fC to 1.7 fC into each output as the ADC opens over the three corners (adc_switch bench).
* Equal sizes put -11 fC to -16 fC there, and the earlier 12/0.15 nfet 9.6 fC at ff_hot, which made the
* common mode ripple with the ADC's edges (hand runs of the same circuit outside CI).
xadc_top_n outp track adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xadc_top_p outp hold adc_top vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
xadc_bottom_n outn track adc_bottom 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1
xadc_bottom_p outn hold adc_bottom vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1

* receiver source impedance
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
