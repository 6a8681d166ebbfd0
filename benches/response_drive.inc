* DC step of +-10 mV per side, reversed at 1.5 us, under two 10 mV tones
xdut inp inn outp outn clk rst_n t0 t1 t2 t3 vcm vdd 0 flarix_top

vsupply vdd 0 {vdd}

vstepp sourcep tone2p pwl(0 0.81 1.5u 0.81 1.501u 0.79)
vstepn sourcen tone2n pwl(0 0.79 1.5u 0.79 1.501u 0.81)
vpassp tone2p tone10p sin(0 5m 2meg)
vpassn tone2n tone10n sin(0 -5m 2meg)
vstopp tone10p 0 sin(0 5m 10meg)
vstopn tone10n 0 sin(0 -5m 10meg)

.ic v(xdut.hp)=0.9 v(xdut.hn)=0.9 v(xdut.xpath.xcore.mp)=0.9 v(xdut.xpath.xcore.mn)=0.9 v(outp)=0.9 v(outn)=0.9
