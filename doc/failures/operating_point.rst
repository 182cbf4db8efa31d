=======================================================
Operating point of the self-biased core is not found
=======================================================

1. Failure
==========

The ota_loop bench gave no phase margin at ss_cold. ngspice's operating-point search (direct Newton, gmin stepping, source stepping) failed on the self-biased core from all nodes at zero, and its last resort, a transient operating point, returned a state in which the OTA's output and summing node were 0.16 V apart. The first transfer then measured a DC loop gain of −10 dB. At tt the same deck only converged through source stepping.

2. Cause
========

The core has a second state at zero current, and the search from zero has no path to the live state at every corner. The transient fallback does not reach DC either, because the 1 GH inductor that closes the OTA loop for DC alone swings far more slowly than the fallback runs.

3. Fix
======

A bench that needs an operating point is run by the command ``wastherm.powered``. It first powers the bench's own circuit up in a transient from all nodes at zero, with each {vdd} source ramped over 10 µs and each inductor held as 1 Ω, and then runs the deck as written with the final node voltages as nodesets. The operating point then converges by direct Newton at tt, ss_cold and ff_hot (signoff sim, ota_loop bench, schematic), and any fallback to a transient operating point fails the run. The conversion command takes its OTA gain in the same way.
