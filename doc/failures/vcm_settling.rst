=========================================
vcm not settled within a phase
=========================================

1. Failure
==========

In conversions at tt and 85 °C vcm ended phase 2 0.24 to 0.33 mV away from where it ended phase 1, and each transfer's top plates were sampled and given up at different levels of vcm. The transfers then lost charge that the model does not have.

2. Cause
========

At each phase edge the top plates that vcm holds draw the charge of their bottom plates' swing, up to 15 fC, which kicks vcm by −34 to +17 mV on its 0.2 pF decoupling. The generator of 77 nA into a self-cascode diode recovers with a time constant of about 0.9 µs, so 4.9 µs later about 0.2 mV was left.

3. Fix
======

The generator runs three times the current in three slices of the original devices, with the long bottom devices of the diode at 32 µm. vcm now settles within a few µV at the end of each phase. The longer bottom devices also lift vcm to 0.47, 0.50 and 0.49 V at tt, ss_cold and ff_hot (finding R20). The extra 150 nA costs about 0.2 µW at 1.2 V.
