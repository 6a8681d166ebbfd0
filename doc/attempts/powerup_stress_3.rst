powerup_stress, third attempt: slower feedback inverters, and the kit's own inverters
=====================================================================================

The powerup bench at ff_hot gave 2.198 V, gate to drain of the first device in a generator slice's
enable gate, as the feedback inverter's output rose past vdd while the enable fell below vss. With the
feedback inverter's pull-up at half width the figure fell to 2.187 V, the best of this row, and with
both its devices at L = 0.3 um to 2.188 V, and the worst moved to the gate of the slice's turn-off
pull-up. The first cost 40 ps of on-time at ss_cold, and neither was kept (design failures,
thin-oxide stress at ff_hot, third attempt). The kit's own inv_1 driven by an inv_4 puts 2.084 V across
its devices at ff_hot with one inv_1 load (benches/inverter_chain.sp, outside CI), so no logic of the
kit meets the row at a vdd of 1.98 V and 85 C, and powerup_stress_boost holds the stress that the
boost adds.
