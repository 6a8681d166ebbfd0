* DC step of +-10 mV per side, reversed at 1.5 us, under two 10 mV tones, which tones = 0 removes
.param tones=1
vstepp sourcep tone2p pwl(0 0.81 1.5u 0.81 1.501u 0.79)
vstepn sourcen tone2n pwl(0 0.79 1.5u 0.79 1.501u 0.81)
vpassp tone2p tone10p sin(0 {5m * tones} 2meg)
vpassn tone2n tone10n sin(0 {-5m * tones} 2meg)
* The 10 MHz tone moves a quarter period later over the step's 1 ns reversal. The ADC's switching at
* 10 MS/s folds the tone onto itself, so its two phases give the direct and the folded terms. The ADC's
* edges also kick the output at 10 MHz in proportion to its DC level, so a run of the step alone gives
* that kick, which the reading takes out.
bstopp tone10p 0 v = {5m * tones} * sin(2 * pi * 10meg * (time - 25n * min(max((time - 1.5u) / 1n, 0), 1)))
bstopn tone10n 0 v = {-5m * tones} * sin(2 * pi * 10meg * (time - 25n * min(max((time - 1.5u) / 1n, 0), 1)))
