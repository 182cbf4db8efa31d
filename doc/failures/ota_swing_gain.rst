=======================================
OTA gain lost at the bottom of the swing
=======================================

1. Failure
==========

With the OTA in the integrator and its output set by a DC source between the summing node and the output, the gain at ff_hot fell below 70 dB under 0.35 V and to 49 dB at 0.25 V, while vcm sat at 0.40 V and the integrator swung down to about vcm − 0.11 V. The model takes the OTA's gain at vcm, so a conversion at ff_hot lost charge at the bottom of its swing that the model did not have.

2. Cause
========

The output leaves saturation through its NMOS cascode. At ff_hot the folding nodes sit at 0.21 V and the cascode's source at 0.25 V, because the cascode gate lies only 0.07 V above it in weak inversion at 85 °C. Below about 0.35 V the upper cascode device enters triode.

3. Fix
======

vcm is lifted instead of the cascode's bias, since the input pair and the sinks have no headroom to spare at 1.08 V. The long bottom devices of the vcm diode are 32 µm, which puts more of vcm on a drop that rises with temperature. vcm is 0.47 V at tt, 0.50 V at ss_cold and 0.49 V at ff_hot (powered-up block runs, schematic), and the gain stays above 70 dB from 47 mV below the lowest settled output of a conversion to 47 mV above the highest (row ota_swing_gain, convert bench). The comparator benches take their common mode at 0.49 V to match, and the comparator still decides at 1 mV in 2.6 ns at ss_cold.
