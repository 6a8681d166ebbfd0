Flarix response at 1 MHz and rejection at 5 MHz in the 1 MHz channel, codes 0 and 15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=1 code=0 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.param window_scale=2 pass_hz=1meg stop_hz=5meg move_time={150n * window_scale}
.include spice/flarix_top.spice
.include benches/drive.spice
.include benches/response_drive.inc

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 bw vcm vdd 0 flarix_top

vsupply vdd 0 {vdd}

.ic v(xdut.hp)=0.9 v(xdut.hn)=0.9 v(xdut.xpath.xcore.mp)=0.9 v(xdut.xpath.xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) i(vsupply)
* 5.2 us a code, 3 us in a mismatch sample
set run_time = $&run_time
foreach trim_code 0 15
  alterparam code = $trim_code
  reset
  * No distortion is read here.
  tran 0.5n $run_time
  rusage traniter tranpoints
  wrdata response_1mhz_code{$trim_code}.txt v(outp) v(outn) v(inp) v(inn)
  * Supply current over the last 1.2 us, two periods of 600 ns, each three of the ADC's 200 ns and
  * ten of the sequencer's 60 ns. The ramp and the tones move it by far less than its margin.
  let supply_from = $run_time - 1.2u
  meas tran supply_current avg i(vsupply) from=$&supply_from to=$run_time
  let idd_ma = -supply_current * 1000
  print idd_ma
  destroy all
end
.endc
.end
