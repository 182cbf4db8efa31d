======================================================
OTA loop operating point with the comparator extracted
======================================================

1. Failure
==========

With the comparator simulated from its extraction, the ota_loop bench failed at tt in the sign-off run of signoff/wastherm.toml on commit 0ac0b49. The first operating point and AC run converged, but the operating point of every later AC run fell back to ngspice's transient, and did so again in the rerun with gmin stepping first, so the bench gave no value (ota_stability, not measured). ss_cold and ff_hot converged, and so did tt with the comparator's schematic.

2. Cause
========

The likely cause is the comparator's tail node. The bench holds the comparator idle with its strobe low, as in the transfer phase, so the tail device is off and the input pair nearly so, and the tail node floats at about 0.6 V, held only by the leakage of the devices around it. Neither the schematic nor the extraction gives that node a DC path. Why the extraction, whose junction areas differ from the schematic's, tips the iterations at tt alone was not traced.

3. Fix
======

The bench sets ``.option rshunt=1e12``, which gives every node 1 pS to ground. The operating points then converge at tt without the fallback, and the margins (78.39° for the VBE transfer, 81.75° for the ΔVBE transfer) lie within 0.1° of those that the schematic comparator gives without the shunt (78.33° and 81.73°). The shunt takes 0.7 dB off the loop gain at 1 Hz, far below crossover.
