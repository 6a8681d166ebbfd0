Flarix output common mode after a 200 ns supply ramp, codes 0 and 15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=0 code=0 reset_release=200n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.include spice/flarix_top.spice
.include benches/drive.spice
* .save lines for the stress measurement, written by make from this deck
.include build/stress/powerup_save.spice
* .save lines of the rail's wells, written by make from this deck
.include build/rail/powerup_save.spice

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 bw vcm vdd 0 flarix_top

* rst_n rises at 200 ns, the end of the ramp and the latest moment the pin table allows.
* Each run ends one ADC period after the 1 us from the ramp's end that the common mode is judged from.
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
  tran 0.1n 1.3u
  write powerup_code{$trim_code}.raw
  let common = (v(outp) + v(outn)) / 2
  meas tran common_high max common from=1.2u to=1.3u
  meas tran common_low min common from=1.2u to=1.3u
  meas tran common_end avg common from=1.2u to=1.3u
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
