cm_end_mismatch, second attempt: loads that follow a split replica, and a gate pull-down
========================================================================================

The loads became one device a side, mirrored from a replica whose tails split like the main tails,
and a pull-down brings the loads' gate from vdd at power-up (design failures, loads' gate slow from
vdd at power-up). The enable bench, five mismatch samples at ss_cold with bw high, code 8, read
47.8 mV to 63.4 mV, three of five outside the row, and the enable at 385 ns to 400 ns (schematic run
outside CI), with a sigma of 6.5 mV. In a debug run of the powerup_1mhz deck at ss_cold, code 0, H
stood between 0.82 V and 0.89 V from 350 ns after the start of the ramp, while the outputs, behind the ring's
three sections of 25 kOhm, rose from 0.15 V at 400 ns to 0.82 V at 1.0 us.
