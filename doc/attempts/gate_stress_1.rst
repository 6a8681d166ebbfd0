gate_stress, first attempt: the generator's drivers
===================================================

The generator as first landed drove its nfet lines from vdd through thin-oxide logic, and the gate
bench's stress measurement gave 2.25 V at ff_hot (schematic run outside CI). The line drivers were
reworked, with the thick-oxide pull-up from the rail, the cascoded pull-down and the line sensed through
a clamp, and the same bench gave 2.093 V at ff_hot, the best figure of this row. The worst devices were
the boost's and the generator's ordinary gates, whose fast edges overshoot the rails by 0.07 V to
0.1 V when vdd is the 1.98 V rating itself (design failures, thin-oxide stress at ff_hot).
