cm_end_mismatch, first attempt: load halves switched with the tails
===================================================================

The first switched transconductor gave each tail and each fixed load a mode half, switched at the gate
with bw. The enable bench, five mismatch samples at ss_cold with bw high, code 8, read the output
common mode 54.8 mV to 69.3 mV below 0.9 V over the ADC period that ends 1 us after the ramp, all five
outside the row, and the boost's enable at 430 ns to 450 ns (schematic run outside CI). The same
design moved H by 0.5 V through a change of bw (design failures, mode halves switched at once).
