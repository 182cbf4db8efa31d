=============================
Wastherm design review record
=============================

1. Result
=========

The plan was reviewed once, before design work, against the specification and the locked limits. Each finding below was worked as a concrete failing case at the corner where it bites. The plan was fixed as the table states, and no limit was eased. The covering bench or test is the one that shows the fix holding in this tree.

The findings, their severity, fix and coverage are listed in the following table.

+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| #   | Failing case                                 | Severity | Fix                                          | Covered by                                   |
+=====+==============================================+==========+==============================================+==============================================+
| R1  | Both input capacitors put +C·Vin into C_int, | serious  | The VBE capacitor runs in reverse: bottom    | convert bench at every corner (transistor    |
|     | so nothing balances and the comparator       |          | plate at vssa in phase 1 and at B in         | count against the model); clockgen bench     |
|     | sticks within three cycles                   |          | phase 2                                      | (clockgen_logic row)                         |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R2  | A strobe at the end of phase 2 leaves 50 ns  | serious  | Phase 1 on clk low, phase 2 on clk high,     | convert bench at every corner; model test    |
|     | to decide, and the loop delay becomes one or |          | strobe at the falling edge, decision latched | of the one-cycle delay (tests/test_model.py) |
|     | two cycles at ss                             |          | at the next rising edge                      |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R3  | A start-up that senses B lets go before Q4   | serious  | Inject into CB and release on a copy of the  | startup bench at every corner; convert bench |
|     | conducts at ss, 0 °C and 1.08 V, so the core |          | mirror current against a long NMOS sink of   | (start-up current during the conversion,     |
|     | dies                                         |          | about I/4                                    | startup_release row)                         |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R4  | A cascoded tail and vcm ≥ 0.5 V need 1.18 V  | serious  | Uncascoded tail, vcm about 0.45 V, C_int =   | ota_loop bench at ss_cold                    |
|     | at ss and 0 °C                               |          | 10·C_u                                       |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R5  | α·C_u on E1 puts a pole at the core loop's   | serious  | C_u about 25 fF and C_CB sized for           | core_loop bench in both phases at every      |
|     | crossover, for 30 to 38° of phase margin     |          | (ln 8)²·C_E1/C_CB ≤ 1/3                      | corner; convert bench                        |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R6  | With Q4 as two units the improvement over    | serious  | Q4 as six units split 3 : 3, θ from the      | beta bench; ratio bench (ratio_improvement,  |
|     | θ = 0 is 3.6, against 4                      |          | exact equation with each β at its own        | ratio_accuracy)                              |
|     |                                              |          | density                                      |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R7  | Every VBE transfer dips B below a B-sensing  | minor    | The current-sensing start-up of R3           | convert bench, start-up current during the   |
|     | start-up's trip point                        |          |                                              | conversion (startup_release row)             |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R8  | α ≈ 10.5 and a 60 dB OTA give a worst case   | minor    | α = 9 and OTA gain of at least 70 dB         | trim bench, stretch row (not built yet, so   |
|     | of 1.15 °C against the ±1.0 °C stretch       |          |                                              | it stands on the pending list)               |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R9  | 2.55 to 2.8 µA misses the 3 µW stretch       | minor    | OTA 0.7 µA, core 0.9 µA, vcm generator       | convert bench, power and power_stretch rows  |
|     |                                              |          | 0.15 µA                                      |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R10 | VBE lies below the range for which the kit   | minor    | None within the power limit. The limitation  | No test can cover it, because no card        |
|     | states its bipolar card valid                |          | is stated in the PTAT core datasheet         | exists for the region                        |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
