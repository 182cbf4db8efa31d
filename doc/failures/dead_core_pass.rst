=============================================
Power-up rows pass a core that never started
=============================================

1. Failure
==========

A flat record of 2 fA, the leakage of a core that stayed in its zero-current state, gave a settling time of 0 µs. The power_up row of the startup bench, the startup_mismatch_settle row and the supply-ramp record would all have passed such a core.

2. Cause
========

The settling time takes the mean of the last 5 % of the record as the final value and measures the time after which the current stays within 1 % of it. A dead core's current is flat, so it never leaves its band, and the measurement returned the first time point. The only guard was a final value of exactly zero, which leakage never gives.

3. Fix
======

Every power-up figure now has no value unless Qb's collector current at the end of the record lies between 100 nA and 1 µA and its VBE is above 0.4 V. The bench then prints the figure as nan with the reason as a note, and its row fails. It does not stop as a bench that could not run, because signoff counts only a failed row as the catch of a planted fault, and the planted fault startup_injector_open, which opens the injector's via in the layout, fails power_up at every corner. At the end of the startup bench Qb carries 170, 206 and 273 nA at ss_cold, tt and ff_hot, with VBE of 0.668, 0.624 and 0.533 V, and 178 to 240 nA over the twelve mismatch samples at tt (signoff sim, extracted core). The startup and supply-ramp benches save VBE beside the current, and the start-up command of the mismatch rows reads it from its own record. A dead-core record has no value in all three paths, and so do a core that ends below or above the window and one whose VBE ends below 0.4 V (tests/test_settle.py, tests/test_injector.py, tests/test_record.py). A file that cannot be read still stops the bench.

The startup deck at tt was also run by hand on the extracted core with the drain of the start-up injector opened. Qb ended at 0.091 pA with VBE at 0.300 V, and the measurement reported "Qb ends at 9.118e-05 nA, below 100 nA, so the core has not started".
