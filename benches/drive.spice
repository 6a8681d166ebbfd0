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

* ADC reference
vreference vcm 0 pwl(0 {vcm_level} 1.5u {vcm_level} 1.51u {vcm_level + reference_step})

* ADC sampling capacitor, 10 MS/s, tracking 50 ns in every 100 ns from clock edges
* It floats while it holds and returns with the charge of its last sample, since the converter senses
* it without moving that charge. With the clock stopped it stays tracking.
vtrack track_source 0 pulse({vdd} {vdd * (1 - clock_on)} 52n 100p 100p 49.9n 100n)
vhold hold_source 0 pulse(0 {vdd * clock_on} 52n 100p 100p 49.9n 100n)
rtrack track_source track 50
rhold hold_source hold 50
xadc adc_top adc_bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
* ADC switches, 3 kOhm worst at ss_cold, so 50 ns is eight time constants
xadc_top_n outp track adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xadc_top_p outp hold adc_top vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xadc_bottom_n outn track adc_bottom 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xadc_bottom_p outn hold adc_bottom vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* receiver source impedance
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
