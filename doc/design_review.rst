=============================
Wastherm design review record
=============================

1. Result
=========

The plan was reviewed before design work, against the specification and the locked limits, and the first landing was reviewed again (Section 2). Each finding below was worked as a concrete failing case at the corner where it bites. The plan was fixed as the table states, and no limit was eased. The covering bench or test is the one that shows the fix holding in this tree.

The findings, their severity, fix and coverage are listed in the following table: R1 to R10 from the review of the plan, R11 to R16 from the review of the first landing, and R17 to R26 from the review of the signed-off design (Section 3).

+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| #   | Failing case                                 | Severity | Fix                                          | Covered by                                   |
+=====+==============================================+==========+==============================================+==============================================+
| R1  | Both input capacitors put +C·Vin into C_int, | serious  | The VBE capacitor runs in reverse: bottom    | convert bench at every corner (transistor    |
|     | so nothing balances and the comparator       |          | plate at vssa in phase 1 and at B in phase 2 | count against the model); clockgen bench     |
|     | sticks within three cycles                   |          |                                              | (clockgen_logic row)                         |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R2  | A strobe at the end of phase 2 leaves 50 ns  | serious  | Phase 1 on clk low, phase 2 on clk high,     | convert bench at every corner; model test of |
|     | to decide, and the loop delay becomes one or |          | strobe at the falling edge, decision latched | the one-cycle delay (tests/test_model.py)    |
|     | two cycles at ss                             |          | at the next rising edge                      |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R3  | A start-up that senses B lets go before Q4   | serious  | Inject into CB and release on a copy of the  | startup bench at every corner; convert bench |
|     | conducts at ss, 0 °C and 1.08 V, so the core |          | mirror current against a long NMOS sink of   | (start-up current during the conversion,     |
|     | dies                                         |          | about I/4                                    | startup_release row)                         |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R4  | A cascoded tail and vcm ≥ 0.5 V need 1.18 V  | serious  | Uncascoded tail, vcm about 0.45 V, C_int =   | ota_loop bench at ss_cold                    |
|     | at ss and 0 °C                               |          | 10·C_u                                       |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R5  | α·C_u on E1 puts a pole at the core loop's   | serious  | C_u about 25 fF and C_CB sized for (ln       | core_loop bench in both phases at every      |
|     | crossover, for 30 to 38° of phase margin     |          | 8)²·C_E1/C_CB ≤ 1/3                          | corner; convert bench                        |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R6  | With Q4 as two units the improvement over θ  | serious  | Q4 as six units split 3 : 3, θ from the      | beta bench; ratio bench (ratio_improvement,  |
|     | = 0 is 3.6, against 4                        |          | exact equation with each β at its own        | ratio_accuracy)                              |
|     |                                              |          | density                                      |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R7  | Every VBE transfer dips B below a B-sensing  | minor    | The current-sensing start-up of R3           | convert bench, start-up current during the   |
|     | start-up's trip point                        |          |                                              | conversion (startup_release row)             |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R8  | α ≈ 10.5 and a 60 dB OTA give a worst case   | minor    | α = 9 and OTA gain of at least 70 dB         | trim bench, reading_temperature_stretch:     |
|     | of 1.15 °C against the ±1.0 °C stretch       |          |                                              | 0.43 to 0.53 °C at the three corners with α  |
|     |                                              |          |                                              | = 9 and an OTA gain of 5618 to 6525 (CI      |
|     |                                              |          |                                              | sign-off run of 2026-12-26, model with       |
|     |                                              |          |                                              | parameters from the extracted core)          |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R9  | 2.55 to 2.8 µA misses the 3 µW stretch       | minor    | OTA 0.7 µA, core 0.9 µA, vcm generator 0.15  | convert bench, power and power_stretch rows  |
|     |                                              |          | µA                                           |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R10 | VBE lies below the range for which the kit   | minor    | None within the power limit. The limitation  | No test can cover it, because no card exists |
|     | states its bipolar card valid                |          | is stated in the PTAT core datasheet         | for the region                               |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R11 | The delay ramps of the clock generator fall  | serious  | The starve PMOS sits at vdda with the switch | clockgen bench at every corner and at ff_hot |
|     | to −0.54 V at every clk edge (tt, 27 °C),    |          | next to the ramp (4 µm with 51 fF, 10 µm     | with 1.08 V (clockgen_node_low,              |
|     | because the long starve PMOS between switch  |          | with 200 fF), the select gates have no       | clockgen_node_high, with the timing and      |
|     | and ramp forms its channel anew at each edge |          | floating stack node, and a wider NMOS holds  | logic rows); tests/test_clockgen_probes.py   |
|     | and takes part of that charge from a 6 fF    |          | busy low. Every node stays within −41 and    |                                              |
|     | ramp                                         |          | +38 mV of the rails at the three corners,    |                                              |
|     |                                              |          | and within −48 and +42 mV at the crossings   |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R12 | Start-up release is shown only with nominal  | minor    | None needed in the circuit. Under fixed-seed | startup_mismatch_settle and                  |
|     | devices, while the sense copy is one 1 µm by |          | mismatch at tt the extracted core settles in | startup_mismatch_release (samples = 12);     |
|     | 1 µm PMOS and the sense sink follows vdda −  |          | 15.9 to 16.5 µs (12 samples) and 15.7 to     | make mismatch (mismatch record)              |
|     | VT                                           |          | 17.1 µs (200 samples), and the injector      |                                              |
|     |                                              |          | leaves at most 1.0e-4 nA                     |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R13 | Core devices carry no reason for their size, | minor    | A reason beside every core device. The vcm   | Reading the netlist; ota_loop bench at every |
|     | and the vcm generator copies the mirror at 4 |          | source at the mirror's length (0.32 µm by 1  | corner (ota_stability); core_loop bench      |
|     | µm against 1 µm                              |          | µm, 77 nA at tt), so vcm spans 0.398 to      |                                              |
|     |                                              |          | 0.443 V over the corners against 0.364 to    |                                              |
|     |                                              |          | 0.461 V                                      |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R14 | One 128-cycle conversion costs about 20      | minor    | Each clk edge costs about a thousand time    | CI time of the clean-clone runs on 8 and on  |
|     | minutes a corner in CI, against 8 in the     |          | points, most of them in the comparator's     | 2 cores; convert bench at every corner and   |
|     | plan                                         |          | regeneration and the switch edges of the     | temperature                                  |
|     |                                              |          | clock generator, and the idle phase 1 before |                                              |
|     |                                              |          | the reset powers up the same way, so the     |                                              |
|     |                                              |          | clock is held low until three cycles before  |                                              |
|     |                                              |          | the reset release (kept). Two further        |                                              |
|     |                                              |          | attempts were not kept: a looser truncation  |                                              |
|     |                                              |          | tolerance for the XSPICE devices (xtrtol 7   |                                              |
|     |                                              |          | and 3) stalled at ss_cold and 0 °C, and      |                                              |
|     |                                              |          | xtrtol 2 saved only a sixth; reltol 1e-3 in  |                                              |
|     |                                              |          | the conversion stalled in the self-heating   |                                              |
|     |                                              |          | network of an extracted npn13G2 at tt and 27 |                                              |
|     |                                              |          | °C and at ss_cold and 0 °C. On the extracted |                                              |
|     |                                              |          | core one conversion takes 16.5 minutes.      |                                              |
|     |                                              |          | Clean-clone CI took 35 minutes on 8 cores    |                                              |
|     |                                              |          | (2026-12-25), and with the trim bench 37     |                                              |
|     |                                              |          | minutes on 6 cores and 92 minutes held to 2  |                                              |
|     |                                              |          | cores with taskset, both at once on one      |                                              |
|     |                                              |          | machine (2026-12-26), inside the 120-minute  |                                              |
|     |                                              |          | limit (open item conversion_time)            |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R15 | The power-up with nodesets is written twice, | minor    | One module (wastherm/powerup.py) holds the   | tests/test_powerup.py; ota_loop, core_loop   |
|     | and powered.py imports convert.py            |          | corner, the simulation call, the power-up    | and convert benches                          |
|     |                                              |          | run and its nodesets, and both commands use  |                                              |
|     |                                              |          | it. The transfer bits are printed as text,   |                                              |
|     |                                              |          | so they are not read as figures              |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R16 | The co-simulated controller ends a           | serious  | The co-simulation wrapper reads every        | convert bench at every corner and            |
|     | 1024-cycle conversion after 512 clk cycles,  |          | unknown input as 0, and the conversion       | temperature (conversion_length,              |
|     | because the input bridge hands it an unknown |          | length is a parameter of the controller      | conversion_count)                            |
|     | level that Verilog takes as a second rising  |          | (1024 by default, 128 in the co-simulation   |                                              |
|     | edge                                         |          | build). Failure note "Co-simulated           |                                              |
|     |                                              |          | controller counts each clk edge twice"       |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R17 | The settling time took the mean of the last  | serious  | A power-up figure has no value, and its row  | startup bench at every corner (power_up);    |
|     | 5 % of the record as the final value and     |          | fails, unless Qb ends between 100 nA and 1   | startup_mismatch_settle; make supply_ramps;  |
|     | rejected only zero, so a flat 2 fA record of |          | µA with VBE above 0.4 V (170, 206 and 273 nA | the fault startup_injector_open on power_up; |
|     | a dead core gave 0 µs, and power_up,         |          | and 0.668, 0.624 and 0.533 V at ss_cold, tt  | dead-core and off-window cases in            |
|     | startup_mismatch_settle and the supply-ramp  |          | and ff_hot, startup bench, extracted core).  | tests/test_settle.py, tests/test_injector.py |
|     | record passed a core that never started      |          | The startup and supply-ramp benches save     | and tests/test_record.py                     |
|     |                                              |          | VBE. A planted layout fault opens the        |                                              |
|     |                                              |          | start-up injector. Failure note "Power-up    |                                              |
|     |                                              |          | rows pass a core that never started"         |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R18 | converting and model_agreement compare       | serious  | Lone NMOS switches of minimum width on the   | model_residue at every corner and            |
|     | 128-cycle counts within ±2, about ±11 °C,    |          | summing node and top plates; vcm generator   | temperature of the convert bench (3.5 mV);   |
|     | while the trimmed reading is claimed to 0.5  |          | in six slices; a reset with a late dummy;    | first_conversion_residue;                    |
|     | °C. Read at the end of each phase 1, every   |          | the strobe with the bottom plates, so the    | summing_junction_leak at 0 and 85 °C at      |
|     | transfer lost 0.12 to 0.40 mV, from PMOS     |          | reset opens before the comparator's kick.    | every corner; tests/test_residue.py and      |
|     | switches leaking into the summing node and   |          | The model takes ΔVBE(T) with the slope tn,   | tests/test_model.py                          |
|     | vcm not settled within a phase, and the      |          | and the summing node's current and C_u from  |                                              |
|     | model's ΔVBE held r constant                 |          | the summing_leak bench. Failure notes        |                                              |
|     |                                              |          | "Leakage into the summing node", "vcm not    |                                              |
|     |                                              |          | settled within a phase", "Integrator reset   |                                              |
|     |                                              |          | released inside a kick", "Model's ΔVBE       |                                              |
|     |                                              |          | without the core's slope"                    |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R19 | The trim bench read 0 to 85 °C in 5 °C       | minor    | The bench reads on a 0.25 °C grid, 341 full  | trim bench at every corner                   |
|     | steps, but one count is about 0.7 °C, so 18  |          | 1024-cycle conversions of the same model in  | (reading_temperature and its mismatch and    |
|     | points met the sawtooth of the reading error |          | one Icarus run from a points file of         | stretch rows); make trim_mismatch;           |
|     | at arbitrary phases and gave 0.43 to 0.53 °C |          | temperature and V_os. Between count steps    | tests/test_model.py (a points run converts   |
|     |                                              |          | the error falls by 1 °C a degree, so the     | exactly as single runs);                     |
|     |                                              |          | grid reads the worst low by at most 0.25 °C. | tests/test_reading.py                        |
|     |                                              |          | It gives 0.51, 0.52 and 0.60 °C at tt,       |                                              |
|     |                                              |          | ss_cold and ff_hot, each run in 40 to 48 s,  |                                              |
|     |                                              |          | and 0.56 to 0.73 °C over the 12 mismatch     |                                              |
|     |                                              |          | samples at tt                                |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R20 | The OTA's gain fell to 60 dB at 0.30 V and   | minor    | vcm lifted by 32 µm bottom devices in its    | ota_swing_gain at every corner and           |
|     | 49 dB at 0.25 V at ff_hot, where vcm was     |          | diode, to 0.47, 0.50 and 0.49 V at tt,       | temperature of the convert bench: 70 dB or   |
|     | 0.3975 V and the integrator swings to about  |          | ss_cold and ff_hot; the comparator benches   | more from 47 mV below the lowest settled     |
|     | vcm − 0.11 V, while the model takes the gain |          | at 0.49 V. Failure note "OTA gain lost at    | output to 47 mV above the highest            |
|     | at vcm                                       |          | the bottom of the swing"                     |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R21 | The flow's constraint gave sel and int_rst   | minor    | Output delay of sel and int_rst is the       | flow bench (flow_setup_slack,                |
|     | an output delay of 20 % of the period, so    |          | period less 105 ns, the shortest non-overlap | flow_hold_slack, flow_violations)            |
|     | they could settle 8 µs after the clock edge, |          | (clockgen_nonoverlap at ff_hot, CI sign-off  |                                              |
|     | while the clock generator closes the phase-2 |          | run of 2026-12-26, schematic). make flow     |                                              |
|     | switches one non-overlap (105 ns at ff_hot)  |          | gives a worst setup slack of 103.81 ns (slow |                                              |
|     | after it                                     |          | corner, into sel), hold slack 0.110 ns and   |                                              |
|     |                                              |          | no violation                                 |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R22 | Q4's reference and diverted units have       | minor    | Q4 as eight units split 4 : 4, each share    | Reading layout/ptat_core.py; ratio, beta,    |
|     | centroids 1.33 rows (10.7 µm) apart, and the |          | symmetric about both axes through Qb in a 7  | core_loop, supply and startup benches on the |
|     | mirror outputs into B and CB flank the       |          | by 7 array; every mirror branch, and the     | extracted core at tt, ss_cold and ff_hot;    |
|     | reference 2.8 µm to either side, so a        |          | start-up copy, as two 0.5 µm by 1.08 µm      | signoff run of the core's own configuration  |
|     | vertical gradient moves θ and a horizontal   |          | halves about the centre of the row; two more | (DRC, LVS, LU.b)                             |
|     | one M                                        |          | substrate ties in widened column gaps for    |                                              |
|     |                                              |          | LU.b                                         |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R23 | The untrimmed spread, the trim coefficients, | minor    | The trim refuses a count outside 0 to full   | tests/test_trim.py (counts outside the       |
|     | their storage and the needed accuracy of the |          | scale (1024 for ones counts) and a trim      | range, equal and falling trim counts); trim  |
|     | trim temperatures were given nowhere, and    |          | whose counts are equal or fall. The          | mismatch record                              |
|     | the trim read a count of 5000 as 3204 °C     |          | datasheet, Section 6, gives the untrimmed    |                                              |
|     | without an error                             |          | 3σ, typical coefficients, the storage that   |                                              |
|     |                                              |          | they need, and the reading error that an     |                                              |
|     |                                              |          | error of the trim temperatures causes        |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R24 | The noise estimate left out the OTA, whose   | minor    | The noise bench reads the OTA's noise at the | make noise (noise record)                    |
|     | noise enters each transfer as V_os does,     |          | summing node against vcm, in unity feedback  |                                              |
|     | α-weighted on ΔVBE transfers, and whose      |          | through the reset, in both bands (39.0 µV    |                                              |
|     | flicker below 1 Hz becomes drift after the   |          | below 48.8 Hz, 382 µV above) and adds it to  |                                              |
|     | trim                                         |          | the count as V_os enters. The count noise    |                                              |
|     |                                              |          | rises from 0.18 to 0.27 counts rms, the      |                                              |
|     |                                              |          | reading noise from 0.12 to 0.18 °C rms (tt)  |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R25 | Every whole-circuit run held the clock low   | minor    | The first_conversion bench: supplies ramped  | first_conversion_length,                     |
|     | until 225 µs and started after 262 µs, so no |          | over 10 µs, clk running from zero, rst_n     | first_conversion_count and                   |
|     | run had the clock running from power-up or   |          | released at 12.5 µs and start asserted 50 µs | first_conversion_residue at tt;              |
|     | start asserted soon after it                 |          | after the end of the ramp, the datasheet's   | tests/test_first_conversion.py and           |
|     |                                              |          | power-up wait, with the co-simulated         | tests/test_residue.py                        |
|     |                                              |          | controller built for 16 cycles. At tt done   |                                              |
|     |                                              |          | came after 16 edges, 7 ones on the pins and  |                                              |
|     |                                              |          | from sel, and the integrator followed the    |                                              |
|     |                                              |          | model within 0.047 mV (signoff sim of        |                                              |
|     |                                              |          | 2026-12-26, schematic with extracted core)   |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
| R26 | The datasheet gave no vddd range, input      | minor    | Datasheet Sections 2, 3.2 and 7 give the     | Reading the documents; tests/test_record.py  |
|     | levels, clock tolerance, idle or vddd power, |          | interface, the power-up wait of 50 µs and    | (worst value in both orders and for each     |
|     | or power-up wait; the mismatch records'      |          | the measured idle and vddd power; the        | kind of limit)                               |
|     | Worst column gave the value farthest from    |          | records take as worst the sample nearest to  |                                              |
|     | the mean; the error budget cited a plan that |          | or beyond its limit; the error budget cites  |                                              |
|     | is not in the project; the quantisation step |          | its own runs; the README points to the       |                                              |
|     | was 0.8 °C in one document and 0.7 °C in     |          | datasheet for every figure                   |                                              |
|     | another; the README repeated the datasheet's |          |                                              |                                              |
|     | tables                                       |          |                                              |                                              |
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+
+-----+----------------------------------------------+----------+----------------------------------------------+----------------------------------------------+

2. Review of the first landing
==============================

The first landing, the whole sensor as first-cut transistors, was read as a design review: every cell, bench and measurement module, the sign-off configuration and the open list, and the waveforms of a 40-cycle conversion at tt and 27 °C. The loop worked as planned. Its findings are R11 to R16 of the table in Section 1.

3. Review of the signed-off design
==================================

The landing that completed the specification, with both configurations at SIGNOFF PASS, was read as a design review: the cells, benches, layout script, model, measurement code, records, sign-off configurations and documents, with hand runs of the OTA over its output swing, of the model on finer temperature grids and of sixteen-cycle conversions read at the end of each phase 1. Its findings are R17 to R26 of the table in Section 1. The two serious ones, R17 and R18, concern checks that could not fail on the failure that they exist for.
