=====================================================
Model residue on the extracted front end
=====================================================

1. Failure
==========

The first conversion on the extracted front end, at tt and 27 °C, left the transistors' integrator state 14.7 mV from the model's after 126 transfers, against the 3.5 mV of the model_residue row. Each ΔVBE transfer fell 0.25 mV short of the model and each VBE transfer moved the output 0.05 mV less, with the model's α and C_int/C_u still taken from the cap_cmim areas (signoff sim of the convert bench, core and front end extracted).

2. Cause
========

Sixteen-cycle conversions with parts of the extracted couplings removed from the netlist found the cause. With every coupling removed the state followed the model within 0.03 mV. Removing the large couplings between the top-plate nets (topa to topv, 6.8 fF) or to vssa changed nothing, and removing six small ones between a top plate and the other group's bottom plate or the output removed most of the error. In phase 2 the top plate joined to the summing node couples to the other group's bottom plate, which steps in the same phase, so 0.067 fF from topa to botv adds 0.067 fF times VBE to every ΔVBE transfer, and bota to topv and to inn adds a part of ΔVBE to every VBE transfer. The coupling of topa to the output, 0.18 fF, adds to C_int in ΔVBE transfers alone. The area ratios held none of these.

3. Fix
======

The charge-transfer bench of the front end measures α, C_u, both cross terms and the integrating capacitance of each transfer from the charges that the extracted block transfers, and the model takes all of them (sensor datasheet, Section 4.2). At tt and 27 °C the residue fell to 2.8 mV. The rest, which grows at ss_cold and at 85 °C, is recorded in the design failure note "vcm tail at the end of phase 1 on the extracted front end".
