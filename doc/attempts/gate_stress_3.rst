gate_stress, third attempt: weaker bottom-plate drivers, and the kit's own inverters
====================================================================================

The bottom-plate drivers at L = 0.3 um with the nor gates' pull-ups at half width gave 2.172 V at
ff_hot in the gate bench, drain to source of a bottom-plate pfet with the plate held weakly below vss,
and the bottom-plate pull-ups alone at L = 0.3 um gave 2.149 V. Weaker drivers let the flying
capacitors push the plates further past the rails (design failures, thin-oxide stress at ff_hot,
third attempt). The kit's own cells, extracted from their layout with junction areas, put 2.084 V
across the devices of an inv_1 driven by an inv_4 and loaded by one inv_1, and 2.037 V with four
loads, at ff_hot (benches/inverter_chain.sp, `signoff sim crossings/inverter_chain.toml
inverter_chain --corner ff_hot`, outside CI). No logic of the kit meets 1.98 V on its edges at a vdd of
1.98 V and 85 C, so the row stands out of reach there, and gate_stress_boost holds the stress that the
boost adds.
