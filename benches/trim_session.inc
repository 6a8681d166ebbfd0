* Production trim on one powered part
* flarix.trim moves the code, the step and the tone with alter while the transient stands. It sets bw
* for the channel it searches.
.param code=8 reset_release=20n vcm_level=0.9 reference_step=0 clock_on=1 reset_start=0

xdut inp inn outp outn clk rst_n t0 t1 t2 t3 bw vcm vdd 0 flarix_top

vsupply vdd 0 {vdd}

* DC step in series with the tone, both set by the tester
vstepp sourcep tonep dc 0.805
vstepn sourcen tonen dc 0.795
vtonep tonep 0 sin(0 0 1meg)
vtonen tonen 0 sin(0 0 1meg)

.ic v(xdut.hp)=0.9 v(xdut.hn)=0.9 v(xdut.xpath.xcore.mp)=0.9 v(xdut.xpath.xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9
