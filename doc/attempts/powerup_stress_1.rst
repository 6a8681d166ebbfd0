powerup_stress, first attempt: the boost's nor gates reordered
==============================================================

The first CI run of the start-up work gave 2.263 V at ff_hot in the powerup bench, where g in the boost
fell to -0.26 V as the pfet it gates in the nor for nb drew the stack's middle node down. With the
pfets of both nor gates reordered so that the last input sits next to vdd, the bench gave 2.220 V at
ff_hot and 2.046 V at tt, then at the comparator's output inverters (design failures, boost logic
kicked past the rails).
