cm_end_mismatch, third attempt: a larger load share in the 1 MHz channel
========================================================================

The fixed share of the load replica's tails rose from 8.55 um of 20 um to 8.75 um, which raises the 1 MHz
channel's static output common mode by 6 mV to 9 mV (gm bench: -3.2 mV at ss_cold, +4.7 mV at tt,
+12.7 mV at ff_hot) and leaves the 2 MHz channel's unchanged. The enable bench, five mismatch samples
at ss_cold with bw high, code 8, read 42.4 mV to 57.2 mV, three of five outside the row, with the
enable at 385 ns to 400 ns (schematic run outside CI). A larger share would move ff_hot further above
0.9 V for a few millivolts at ss_cold. The best figure of this row is 57.2 mV.
