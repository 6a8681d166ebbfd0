powerup_stress, second attempt: capacitors on the kicked nodes
==============================================================

A MIM capacitor of about 8 fF on g, lpb and lqb of the boost gave 2.197 V at ff_hot in the powerup
bench, now in a nor gate of the generator, and 1.978 V at tt, in the comparator's reset device (runs
outside CI on the extracted core, design failures, boost logic kicked past the rails).
