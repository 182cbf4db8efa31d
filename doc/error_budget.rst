=====================================
Wastherm offset and start-up budget
=====================================

1. Design
=========

The OTA holds the summing node at vcm + V_os, where V_os is its input offset, in both phases, because it stays in feedback through C_int. The sampling capacitors charge their top plates to vcm in phase 1 and give them up at vcm + V_os in phase 2, so the offset is not cancelled. The α·C_u path then adds α·C_u·(ΔVBE + V_os) and the C_u path takes C_u·(VBE − V_os). The loop balances these charges when the fraction of VBE cycles is

    μ = α·(ΔVBE + V_os) / (VBE + α·ΔVBE + (α − 1)·V_os).

The comparator decides against a threshold of vcm + V_c, where V_c is its offset. The loop keeps the integrator output within one step of that threshold, while the reset starts it at vcm. In the incremental conversion the final state enters the count once, so N1 moves by V_c·C_int/(C_u·D) counts in magnitude, with D = VBE + α·ΔVBE, whatever the number of cycles.

The offsets are printed under the names in the following table, which the model of the whole sensor takes as parameters.

+-------------------------------+-------+---------------------------------------------------------------------+
| Figure                        | Unit  | Definition                                                          |
+===============================+=======+=====================================================================+
| ota_offset.offset_mv          | mV    | V_os, output less vcm with the OTA in unity feedback through the    |
|                               |       | integrator reset, so the OTA holds the summing node at vcm + V_os   |
+-------------------------------+-------+---------------------------------------------------------------------+
| comparator_offset.offset_mv   | mV    | V_c, the input (inp − inn) at which the decision turns from 0 to 1, |
|                               |       | within ±0.25 mV                                                     |
+-------------------------------+-------+---------------------------------------------------------------------+

2. Count
========

At tt and 27 °C the core gives VBE = 623.6 mV and ΔVBE = 55.04 mV (convert bench, schematic), so D = 1.119 V and μ = 0.443 with α = 9. The sensitivities of the count are listed in the following table.

+-------------------+-----------------------------------------------+----------------------+--------------------+
| Offset            | dμ per volt                                   | 1024 cycles          | 128 cycles         |
+===================+===============================================+======================+====================+
| OTA, V_os         | (α·D − (α − 1)·α·ΔVBE) / D² = 4.88            | 5.0 counts per mV    | 0.62 counts per mV |
+-------------------+-----------------------------------------------+----------------------+--------------------+
| Comparator, V_c   | none; N1 moves by C_int/(C_u·D) = 8.9 per V   | 0.009 counts per mV  | 0.009 counts per mV|
+-------------------+-----------------------------------------------+----------------------+--------------------+

Untrimmed, an OTA offset reads as a ΔVBE error, so 1 mV is about 5.5 °C at 0.183 mV/K.

3. Trimmed reading
==================

The two-point trim at 10 and 75 °C removes a shift of the count and a change of its slope. The error after trim is ±2.0 °C. Quantisation, up to one count, is allotted 0.8 °C, more than the trim slope of one count at any corner (sensor datasheet, Section 4.3), and curvature with α = 9 and the OTA's finite gain take 0.1 °C, which leaves 1.1 °C. Both are in the model, so the trim bench's worst reading error holds them.

A constant V_os adds to ΔVBE, which is linear in temperature, and the trim removes it. It also raises the denominator of μ by (α − 1)·V_os, which lowers the counts per kelvin by the factor 1/(1 + (α − 1)·V_os/D). A fixed quantisation step then spans more of a kelvin, so the quantisation error at the ends grows by 0.8 °C·(α − 1)/D = 5.7 °C per volt of V_os. A hand model of μ from the equation above, with VBE of Qb from the ratio bench at ss_cold (0, 27 and 85 °C) and ΔVBE proportional to temperature, moves the curvature residual after trim from 0.040 °C at V_os = 0 to 0.019 °C at 20 mV, so that term needs no share. The drift of V_os with temperature is removed by the trim only where it is a straight line. Over twelve mismatch samples at tt, V_os at 27 °C lies within 8.8 µV of the line through its values at 0 and 85 °C, which is 0.05 °C (signoff sim ota_offset, --samples 12, at 0, 27 and 85 °C, schematic, one sample stalled at 0 °C and is left out).

A constant V_c shifts every count by the same fraction of a count, which the trim removes completely. V_c instead moves the integrator's swing, which centres on vcm + V_c. Under mismatch vcm itself had a sigma of 12.9 mV (ota_offset, tt, 12 samples, schematic), and has 14.3 mV with the vcm generator of finding R20 (signoff sim ota_offset of 2026-12-26, 12 samples). The OTA must therefore keep its gain from 18 + 2·14.3 = 47 mV below the lowest settled output of a conversion with nominal devices to 47 mV above the highest, which the ota_swing_gain row holds at 70 dB or more.

The budget is listed in the following table.

+----------------------------------------------+---------+-----------------------------------------------+
| Share                                        | Error   | Source                                        |
+==============================================+=========+===============================================+
| Quantisation at the ends of the range        | 0.8 °C  | allotted to one count, in the model           |
+----------------------------------------------+---------+-----------------------------------------------+
| Curvature and finite OTA gain                | 0.1 °C  | in the model                                  |
+----------------------------------------------+---------+-----------------------------------------------+
| OTA offset, slope change                     | 0.1 °C  | 5.7 °C per volt, so at most 17 mV             |
+----------------------------------------------+---------+-----------------------------------------------+
| OTA offset, drift off a straight line        | 0.05 °C | measured, 12 samples                          |
+----------------------------------------------+---------+-----------------------------------------------+
| Comparator offset                            | 0       | removed by the trim                           |
+----------------------------------------------+---------+-----------------------------------------------+
| Other mismatch (capacitor ratio, npn13G2     | 0.95 °C | what is left of ±2.0 °C                       |
| areas) and noise                             |         |                                               |
+----------------------------------------------+---------+-----------------------------------------------+

4. Limits
=========

Each mismatch row holds every one of 12 fixed-seed samples at tt, 1.2 V and 27 °C. The limits are listed in the following table.

+--------------------------------+------------------+------------------------------------------------------------+
| Row                            | Limit            | Reason                                                     |
+================================+==================+============================================================+
| ota_offset                     | ±17 mV           | 0.1 °C of the trimmed reading at 5.7 °C per volt           |
+--------------------------------+------------------+------------------------------------------------------------+
| comparator_offset              | ±18 mV           | the 44.5 mV below the integrator's swing that the first    |
|                                |                  | design left, less twice the 12.9 mV sigma of vcm; the OTA  |
|                                |                  | now keeps its gain 47 mV beyond the swing (Section 3)      |
+--------------------------------+------------------+------------------------------------------------------------+
| startup_mismatch_settle        | at most 200 µs   | the specification's power_up limit                         |
+--------------------------------+------------------+------------------------------------------------------------+
| startup_mismatch_release       | at most 0.5 nA   | the startup_release limit, since leakage into CB shifts    |
|                                |                  | ΔVBE by I_leak/(I·ln 8)                                    |
+--------------------------------+------------------+------------------------------------------------------------+

The rows that hold the transistors to the model take their limits as follows. A difference between the integrator state of the transistors and the model's that grows by ε every transfer is 1024·ε after a full conversion. One count exchanges a ΔVBE transfer for a VBE transfer, which moves the output by (α·ΔVBE + VBE)/10 = 111.5 mV at tt and 27 °C, so a quarter count is 27.9 mV, ε is 27.2 µV and 128 transfers leave 3.5 mV. The rows are listed in the following table.

+--------------------------------+------------------+------------------------------------------------------------+
| Row                            | Limit            | Reason                                                     |
+================================+==================+============================================================+
| model_residue                  | at most 3.5 mV   | a quarter count of 1024 cycles, after 128 transfers        |
+--------------------------------+------------------+------------------------------------------------------------+
| first_conversion_residue       | at most 0.44 mV  | the same, after the 16 transfers of the first conversion   |
+--------------------------------+------------------+------------------------------------------------------------+
| ota_swing_gain                 | at least 70 dB   | the OTA's gain at vcm that the model's finite-gain term    |
|                                |                  | takes, held over the swing of a conversion with the 47 mV  |
|                                |                  | margin of Section 3                                        |
+--------------------------------+------------------+------------------------------------------------------------+
| summing_junction_leak          | at most 0.2 pA   | 0.2 pA for 10 µs on C_int is 8 µV a transfer, a third of   |
|                                |                  | ε, before any of it enters the model                       |
+--------------------------------+------------------+------------------------------------------------------------+

The start-up bench under mismatch finds the injector in the core's netlist as the one PMOS whose channel joins vdda and the collector of Qb, and reads its drain current there. MOS devices are renumbered after extraction while the npn13G2 units keep their names, so the same search serves the extracted core. The injector current is the largest magnitude from 200 to 400 µs after the supply ramp starts.

5. Results
==========

The rows of Section 4 run with 12 samples in every sign-off, and the same benches with 200 samples in ``make mismatch``. The 200-sample spread is given in the sensor datasheet, Section 4.4, from the record of 2026-12-26, whose worst values all lie inside the limits above. The spread of ΔVBE comes mostly from the emitter areas of Qb and Qa, which the npn13G2 mismatch model draws with 10 % sigma for each unit, and the two-point trim removes it as a change of slope.
