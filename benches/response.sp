Flarix response at 2 MHz and rejection at 10 MHz, codes 0 and 15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 code=0 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.include spice/flarix_top.spice
.include benches/drive.spice
.include benches/response_drive.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
foreach trim_code 0 15
  alterparam code = $trim_code
  reset
  tran 0.1n 3u
  wrdata response_code{$trim_code}.txt v(outp) v(outn) v(inp) v(inn)
  destroy all
end
.endc
.end
