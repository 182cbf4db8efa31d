====================================
Leakage into the summing node
====================================

1. Failure
==========

Sixteen-cycle conversions on the extracted core lost a charge at every transfer whatever sel was, 0.12 mV of output at tt and 0 °C and 0.40 mV at tt and 85 °C, read at the end of each phase 1. Doubling the clock period at tt and 85 °C doubled the loss, so it was a current into the summing node, about 7 pA, which the model did not have.

2. Cause
========

Every switch on the summing node and on the top plates was a transmission gate. The PMOS half's drain junction faces an n-well at vdda, and at 85 °C each off PMOS of 0.3 µm by 0.13 µm leaks 1.3 pA into a node near 0.4 V. Five of them touch the summing node in phase 2. The PMOS half hardly conducts at 0.4 V, so it did nothing for the switch but leak. The rest of the current is gate current: the OTA's input device (0.45 to 0.73 pA) and the channel of the switch that is on, whose gate sits at vdda.

3. Fix
======

The switches on the top plates and the summing node are lone NMOS devices, whose junctions face the substrate. Their junction leakage is at most 0.10 pA in all at 0 and 85 °C at every corner (summing_leak bench, row summing_junction_leak). The integrator reset is a lone NMOS with a dummy of half its width on the summing node, driven by rs_b, which takes back the channel charge that the reset would leave on the summing node as it opens. The gate currents remain, from 0.3 pA at ss_cold to 3 pA at ff_hot and 85 °C, nearly flat with temperature. The summing_leak bench measures their mean over a cycle at each corner, and the model takes it as a current into the summing node.
