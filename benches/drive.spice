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

* ADC reference and sampling capacitor
vreference vcm 0 pwl(0 {vcm_level} 1.5u {vcm_level} 1.51u {vcm_level + reference_step})
xadc outp outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* receiver source impedance
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
