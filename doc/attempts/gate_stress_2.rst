gate_stress, second attempt: slower pump drivers
================================================

With the detector, rail limit and reservoir of the start-up work the gate bench gave 2.104 V at ff_hot,
gate to drain of a bottom-plate nfet of the pump. The inverters before the bottom-plate drivers and the
drivers of the transfer-switch gates were halved in width, and the bench gave 2.105 V at ff_hot, the
same device on the other side. Halving the inverters lightened the nor gates' load and made their
edges faster (design failures, thin-oxide stress at ff_hot, third attempt).
