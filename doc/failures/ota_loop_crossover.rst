=====================================================
OTA loop crossover taken at the bias inductor's notch
=====================================================

1. Failure
==========

The ota_loop bench printed 139° of phase margin at ff_hot, at a crossover of 10.6 Hz.

2. Cause
========

The 1 GH inductor that closes the OTA loop at DC resonates with C_int at about 10 Hz. The loop gain dips through 0 dB there at ff_hot, and the measure took the first falling crossing.

3. Fix
======

The crossover is the last falling 0 dB crossing of each sweep. At ff_hot the bench now gives 65.7° at 1.77 MHz in the VBE transfer (signoff sim, ota_loop bench, schematic).
