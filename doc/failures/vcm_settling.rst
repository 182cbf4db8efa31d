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

The generator runs six times the current in six slices of the original devices, with the long bottom devices of the diode at 32 µm. The longer bottom devices lift vcm to 0.47, 0.50 and 0.49 V at tt, ss_cold and ff_hot (finding R20), and slow vcm down. With three slices, vcm still ended phase 2 0.048 mV below where it ended phase 1 at ss_cold and 27 °C, and each ΔVBE transfer fell 0.05 mV short of the model. With six it is 0.014 mV, and the integrator follows the model within 0.07 mV over eight transfers there (hand runs of the convert deck, schematic with extracted core). Without the 0.2 pF decoupling and with three slices it was 0.018 mV, but the kicks are larger. The extra 380 nA costs about 0.46 µW at 1.2 V.
