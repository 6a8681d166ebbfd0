* 1 MHz tone of 100 mVpp differential at the trimmed code
.param reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 vcm vdd 0 flarix_top

vsupply vdd 0 {vdd}
vsignalp sourcep 0 sin(0.8 25m 1meg)
vsignaln sourcen 0 sin(0.8 -25m 1meg)

.ic v(xdut.hp)=0.9 v(xdut.hn)=0.9 v(xdut.xpath.xcore.mp)=0.9 v(xdut.xpath.xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.1n 2u
wrdata tone.txt v(outp) v(outn)
.endc
