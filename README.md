# Wastherm

Wastherm is a microwatt die-temperature sensor IP for IHP SG13G2. A self-biased ΔVBE core of npn13G2 units, with split-collector base-current compensation, delivers VBE and ΔVBE. A first-order incremental delta-sigma loop balances α·C_u·ΔVBE against C_u·VBE on a switched-capacitor integrator around a folded-cascode OTA, and a StrongARM comparator feeds a SystemVerilog controller that counts the ones of a 1024-cycle conversion at 100 kHz. A two-point trim turns the count into °C.

```
               vbp, vcp, ibias
   +-----------+---------------------------+
   | ptat_core |--vbe-->+-------------+    |     +-----+
   | Qa Qb Q4  |--dvbe->| sc_frontend |-inn+---->| ota |--out--+
   | mirror    |        | caps, gates |<---------|     |       |
   | start-up  |        | vcm         |--vcm---->|     |       |
   +-----------+        +-------------+          +-----+       |
                            ^ phases        +------------+     |
   clk --> clockgen --------+---- strobe -->| comparator |<----+
              ^ sel, int_rst                +------------+
              |                                   | cmp
              +------ wastherm_ctrl (SystemVerilog) <--+
                      count[10:0], done, busy
```

## 1. Ports

The IP has the ports in the following table.

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | logic supply |
| clk | input | 100 kHz conversion clock |
| rst_n | input | asynchronous reset, active low |
| start | input | starts one conversion of 1024 cycles |
| count[10:0] | output | ones count of the last conversion |
| done, busy | output | end-of-conversion pulse and conversion in progress |

## 2. Blocks

Each block is one file, listed in the following table. The analog blocks are hand-written SPICE subcircuits on the kit's sg13_lv MOS, npn13G2, rppd and cap_cmim devices, with the reason for each size beside the device.

| Block | File | Function |
|---|---|---|
| PTAT core | cells/ptat_core.sp | Qa (8 units), Qb, Q4 (8 units split 4 : 4), cascoded PMOS mirror in common-centroid halves, current-sensing start-up |
| OTA | cells/ota.sp | single-ended folded cascode, PMOS input, biased from the core's diverted collector |
| Front end | cells/sc_frontend.sp | 9·C_u on ΔVBE, C_u on VBE, C_int = 10·C_u, lone NMOS switches on the summing node and top plates, integrator reset with a dummy, vcm generator |
| Comparator | cells/comparator.sp | StrongARM with PMOS input pair and SR latch |
| Clock generator | cells/clockgen.sp | non-overlapping phases, delayed bottom-plate phases, selected transfer, strobe |
| Top level | cells/wastherm.sp | the blocks, the co-simulated controller, logic drivers on vddd and wire loads |
| Controller | rtl/wastherm_ctrl.sv | conversion sequence, one-cycle loop delay, ones counter |
| Controller flow | flow/config.mk, flow/constraint.sdc, flow/report.tcl | settings of the stock OpenROAD flow, clock, ports and 5 % derates, slack at each corner and unrouted nets; wastherm/flow.py runs it into build/flow (`make flow`) |
| Model | model/wastherm_model.sv | real-number model of the sensor with the controller inside: VBE(T) and ΔVBE(T) of the core in their physical form, the charge balance with the OTA's finite gain and offset, the current into the summing node, and the comparator's offset |
| Model parameters | wastherm/parameters.py | the core's VBE and ΔVBE from 0 to 85 °C, the OTA's gain and offset, the comparator's offset, α, C_int/C_u and C_u from the front end's charge transfer, from block runs at the corner and mismatch sample of each run |
| Trim | wastherm/trim.py, wastherm/reading.py | two-point trim at 10 and 75 °C, and the trim bench, which reads 0 to 85 °C on a 0.25 °C grid from full 1024-cycle conversions of the model, all in one run of the model |
| Logic testbenches | benches/logic_tb.sv, benches/logic_reset_tb.sv | self-checking conversions of the model and the controller's reset test with unknown inputs, in Icarus Verilog |
| Measurement | wastherm/ | Python package that turns simulation output into figures, with pytest tests in tests/ |

The drawn PTAT core, front end, OTA and comparator are written by layout/ptat_core.py, layout/sc_frontend.py, layout/ota.py and layout/comparator.py, klayout.db scripts that place the kit's SG13_dev PCells and draw their wires. `make gds` runs them and writes build/gds/, which is built from source and never committed.

The documents are listed in the following table.

| Document | Content |
|---|---|
| doc/datasheet.rst | sensor datasheet: ports, conversion timing, characteristics at each corner, noise estimate, trim, power, layout of the drawn blocks, area, limitations |
| doc/ptat_core.rst | PTAT core datasheet: design, split factor, performance, limitations, layout |
| doc/error_budget.rst | offset and start-up budget, from which the mismatch rows take their limits |
| doc/design_review.rst | findings of the design reviews (R1 to R26), with fix and covering bench |
| doc/failures/ | one note for each design failure, with its cause and fix |
| records/crossings.txt | each block's shortest bench at the crossings of process, passives, supply and temperature (`make crossings`) |
| records/supply_ramps.txt | core start-up after supply ramps of 1 µs to 1 ms at tt, ss_cold and ff_hot (`make supply_ramps`) |
| records/mismatch.txt | 200 fixed-seed mismatch samples of the start-up, the offsets, VBE and ΔVBE (`make mismatch`) |
| records/trim_mismatch.txt | trimmed reading of the model over 200 fixed-seed mismatch samples (`make trim_mismatch`) |
| records/noise.txt | noise estimate of VBE, ΔVBE and the sampled front end at tt, from .noise (`make noise`) |

## 3. Building and testing

The project needs ngspice with OSDI support, Icarus Verilog, KLayout (which writes the GDS of the drawn blocks), Magic and Netgen (which `signoff` calls for extraction and LVS), Python 3 with venv, the IHP SG13G2 PDK under PDK_ROOT, the stock OpenROAD flow scripts under FLOW_HOME, and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification from the benches in signoff/wastherm.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands run the main job. The first builds the project and runs a conversion of 128 cycles on transistors at tt and 27 °C, and prints the ones count of the transistors and of the model. The second runs the tests.

```
make convert
make test
```

The controller's own testbenches run alone with `make logic`, in about a second.

`make plots` draws the reading error, the ones count and the integrator output of a sign-off run into doc/, from the folder in PLOTS_FROM (build/signoff/wastherm/spec by default, which leaves out the runs of the planted faults).

Both of the main commands build what they need first: the Python environment under build/, the controller for co-simulation and the model, compiled with Icarus Verilog, and the GDS of the drawn blocks. `make convert` takes about 30 minutes on one core, most of it in the 128-cycle transient on the extracted core, front end, OTA and comparator. It prints each simulation as it starts and, every 30 seconds of the transient, the simulated time that it has reached with the wall time, and then the figures. The simulated time comes from a trace of every time point, which adds about 25 MB to the conversion's ngspice log and leaves its waveforms unchanged. `make test` runs the pytest suite and then `signoff run` on each configuration in signoff/, which runs nine such conversions among its benches. On a clean clone with an empty HOME, `.ci/run` took 57 minutes on 8 cores on 2026-12-26 (commit a50e158), with the core and the front end drawn and nothing else running. It ended SIGNOFF PASS for the drawn core and the drawn front end and SIGNOFF OPEN for the sensor, whose one failing row, model_residue, stands in signoff/pending. With the OTA and the comparator extracted too, one conversion took 25 to 35 minutes in the sign-off run of the sensor's configuration on commit 0ac0b49, eight at once on 8 cores beside a sweep on three, and that run's benches took 71 minutes in all. Earlier clean-clone runs took 35 to 37 minutes on 8 and 6 cores and 92 minutes held to 2 cores, with one conversion fewer and lighter front-end benches. The continuous integration job, `.ci/run`, installs the packages that it needs, prints the open items and calls `make test`.

## 4. Results

The PTAT core, the front end, the OTA and the comparator are simulated from their drawn layouts, extracted with capacitance only, in every bench that holds them. The clock generator is simulated as transistors from its schematic. Every figure is given once, in the datasheet (doc/datasheet.rst), with the run, bench and netlist that made it, and the following table shows where.

| Rows | Datasheet section |
|---|---|
| reading_temperature, reading_temperature_mismatch, reading_temperature_stretch | 4.3 Trimmed reading, 4.4 Mismatch |
| ratio_accuracy, ratio_improvement, ratio_low_supply_cold, core_split, core_stability, supply_shift, power_up, startup_release, startup_mismatch_settle, startup_mismatch_release | 4.1 Nominal devices, 4.4 Mismatch |
| converting_typical, converting, model_agreement, model_residue, conversion_length, conversion_count | 4.1 Nominal devices |
| first_conversion_length, first_conversion_count, first_conversion_residue | 3.2 Power-up |
| ota_stability, ota_swing_gain, ota_offset, summing_junction_leak | 4.1 Nominal devices, 4.4 Mismatch |
| comparator_decision, comparator_polarity, comparator_offset, clockgen rows | 4.1 Nominal devices, 4.4 Mismatch |
| power, power_stretch, clockgen_current | 7 Power |
| logic_conversion, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | 3.1 Conversion sequence |
| frontend_alpha and the front end's latch-up and wide-metal rows (signoff/sc_frontend.toml) | 8.2 Front end |
| ota_open_loop_gain and the OTA's latch-up and wide-metal rows (signoff/ota.toml) | 8.3 OTA |
| comparator_decision_time, comparator_polarity and the comparator's latch-up and wide-metal rows (signoff/comparator.toml) | 8.4 Comparator |

Every configuration in signoff/ (the sensor and the drawn core, front end, OTA and comparator) is judged by `signoff run` in CI, whose last line is the verdict. What is not met stands in signoff/pending (Section 5). With the core, front end, OTA and comparator extracted, model_residue is not met at ss_cold and at tt and 85 °C, so the sensor's configuration ends SIGNOFF OPEN, which is not signed off.

## 5. Open items

Every figure that misses its limit, and every row or part of the specification not built yet, stands in signoff/pending with its reason. CI prints that list.
