Flarix output common mode after a 200 ns supply ramp in the 1 MHz channel, codes 0 and 15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=1 code=0 reset_release=200n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.include spice/flarix_top.spice
.include benches/drive.spice

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 bw vcm vdd 0 flarix_top

* rst_n rises at 200 ns, the end of the ramp. bw is high from the start, as a part powered in this
* channel has it. Each run ends one of the ADC's 200 ns periods after the 1 us from the ramp's end that
* the common mode is judged from.
vsupply vdd 0 pwl(0 0 200n {vdd})
vsignalp sourcep 0 0.8
vsignaln sourcen 0 0.8

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(vdd) v(xdut.xpath.xboost.en)
foreach trim_code 0 15
  alterparam code = $trim_code
  reset
  * No distortion is read here.
  tran 0.5n 1.4u
  rusage traniter tranpoints
  write powerup_1mhz_code{$trim_code}.raw
  let common = (v(outp) + v(outn)) / 2
  meas tran common_high max common from=1.2u to=1.4u
  meas tran common_low min common from=1.2u to=1.4u
  meas tran common_end avg common from=1.2u to=1.4u
  let above = abs(common_high - 0.9)
  let below = abs(0.9 - common_low)
  let cm_error_mv = 500 * (above + below + abs(above - below))
  let cm_final_mv = 1000 * (common_end - 0.9)
  print cm_error_mv
  print cm_final_mv
  destroy all
end

.endc
.end
