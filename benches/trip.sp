Flarix boost detector trip against a slow rise of the output common mode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/flarix_bias.spice
.include spice/flarix_boost.spice

.param vdd=1.8

vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclock clock_source clk 50

xbias vbn vdd 0 flarix_bias
xboost clk vbn outp outn rail boost_idle vdd 0 flarix_boost

* Both outputs rise together at 0.1 mV/ns, thirty to sixty times slower than the ring at power-up,
* so the detector's lag moves the reading by about 2 mV.
voutp outp 0 pwl(0 0.3 1u 0.3 5u 0.7)
voutn outn 0 pwl(0 0.3 1u 0.3 5u 0.7)

.control
set num_threads=1
save v(xboost.en) v(xboost.cmref) v(outp) v(vdd)
tran 0.1n 5u
meas tran enabled when v(xboost.en)=0.5*v(vdd) rise=last
meas tran reference find v(xboost.cmref) at=4.9u
let trip_v = 0.3 + (enabled - 1u) * 1e5
let trip_above_reference_mv = (trip_v - reference) * 1000
print trip_v reference trip_above_reference_mv
.endc
.end
