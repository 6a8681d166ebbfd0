Flarix response at 2 MHz and rejection at 10 MHz, codes 0 and 15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 bw=0 code=0 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.param window_scale=1 pass_hz=2meg stop_hz=10meg move_time=1n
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
save v(outp) v(outn) v(inp) v(inn)
* 2.6 us a code, 1.5 us in a mismatch sample
set run_time = $&run_time
foreach trim_code 0 15
  alterparam code = $trim_code
  reset
  tran 0.5n $run_time
  rusage traniter tranpoints
  wrdata response_code{$trim_code}.txt v(outp) v(outn) v(inp) v(inn)
  destroy all
end
.endc
.end
