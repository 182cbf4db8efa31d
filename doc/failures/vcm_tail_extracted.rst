===========================================================
vcm tail at the end of phase 1 on the extracted front end
===========================================================

1. Failure
==========

With the cross terms in the model (design failure note "Model residue on the extracted front end"), the 128-cycle conversions on the extracted core and front end still missed model_residue at ss_cold, by 3.77, 4.65 and 7.55 mV at 0, 27 and 85 °C, and at tt and 85 °C by 3.62 mV, against 3.5 mV (signoff sim of the convert bench, one run at each point, 2026-12-26). At ss_cold and 85 °C each ΔVBE transfer fell 0.10 mV short of the model and each VBE transfer 0.02 mV.

2. Cause
========

Each phase edge kicks vcm by the charge of the top plate that it holds, up to +42 mV at ss_cold and 85 °C, and vcm recovers with a slow tail. At the end of phase 1 it was still 68 µV above where it ended phase 2, so the top plates were sampled higher than where they gave up their charge, by α·68 µV on a ΔVBE transfer and 68 µV on a VBE transfer. With every extracted coupling removed the tail was 36 µV and the shortfall 0.04 mV a ΔVBE transfer. The charge-transfer bench holds the summing node with an ideal source and biases the vcm generator with a fixed current, so it does not see this tail, and the model takes vcm as settled.

3. Attempts
===========

Three attempts have been recorded, all on the extracted core and front end at ss_cold and 85 °C unless noted.

- α and C_int/C_u from the cap_cmim areas, as on the schematic: 14.7 mV at tt and 27 °C after 126 transfers.
- The cross terms and the integrating capacitance of each transfer from the charge-transfer bench: 2.8 mV at tt and 27 °C, 7.55 mV at ss_cold and 85 °C.
- The vcm node itself, in sixteen-cycle conversions: the shortfall of each ΔVBE transfer was 0.10 mV as drawn, 0.20 mV with 0.49 pF more decoupling, 0.28 mV with 0.94 pF more, 0.076 mV without the 0.2 pF decoupling, and 0.066 mV with twice the generator current in twelve slices. 128 transfers need it below about 0.03 mV.

4. Status
=========

model_residue stays open in the list of open items with these figures. A larger decoupling capacitor slows the tail more than it reduces the kick. The next step is a vcm reference that recovers within a phase, for example a buffer with a faster loop than the self-cascode diode, or a model that takes vcm's level at the end of each phase from a block run with the OTA and the core in place.
