Flarix extracted core on its transistor drive, response at 2 MHz at code 8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 code=8 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0
.include spice/flarix_top.spice
.include benches/drive.spice
.include benches/response_drive.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
tran 0.1n 3u
wrdata response_code8.txt v(outp) v(outn) v(inp) v(inn)
.endc
.end
