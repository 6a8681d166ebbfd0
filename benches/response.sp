Flarix response at 2 MHz and rejection at 10 MHz, codes 0 and 15
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 code=0 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.include spice/flarix_top.spice
.include benches/drive.spice
.include benches/response_drive.inc

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 vcm vdd 0 flarix_top

vsupply vdd 0 {vdd}

.ic v(xdut.hp)=0.9 v(xdut.hn)=0.9 v(xdut.xpath.xcore.mp)=0.9 v(xdut.xpath.xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
foreach trim_code 0 15
  alterparam code = $trim_code
  alterparam tones = 1
  reset
  tran 0.1n 3u
  wrdata response_code{$trim_code}.txt v(outp) v(outn) v(inp) v(inn)
  destroy all
  alterparam tones = 0
  reset
  tran 0.1n 3u
  wrdata response_code{$trim_code}_step.txt v(outp) v(outn) v(inp) v(inn)
  destroy all
end
.endc
.end
