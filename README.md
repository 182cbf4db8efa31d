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
| Front end | cells/sc_frontend.sp | 9·C_u on ΔVBE, C_u on VBE, C_int = 10·C_u, integrator reset, vcm generator |
| Comparator | cells/comparator.sp | StrongARM with PMOS input pair and SR latch |
| Clock generator | cells/clockgen.sp | non-overlapping phases, delayed bottom-plate phases, selected transfer, strobe |
| Top level | cells/wastherm.sp | the blocks, the co-simulated controller, logic drivers on vddd and wire loads |
| Controller | rtl/wastherm_ctrl.sv | conversion sequence, one-cycle loop delay, ones counter |
| Controller flow | flow/config.mk, flow/constraint.sdc, flow/report.tcl | settings of the stock OpenROAD flow, clock, ports and 5 % derates, slack at each corner and unrouted nets; wastherm/flow.py runs it into build/flow (`make flow`) |
| Model | model/wastherm_model.sv | real-number model of the sensor with the controller inside: VBE(T) and ΔVBE(T) of the core in their physical form, the charge balance with the OTA's finite gain and offset, and the comparator's offset |
| Model parameters | wastherm/parameters.py | the core's VBE and ΔVBE from 0 to 85 °C, the OTA's gain and offset, the comparator's offset and the capacitor ratios, from block runs at the corner and mismatch sample of each run |
| Trim | wastherm/trim.py, wastherm/reading.py | two-point trim at 10 and 75 °C, and the trim bench, which reads 0 to 85 °C on a 0.25 °C grid from full 1024-cycle conversions of the model, all in one run of the model |
| Logic testbenches | benches/logic_tb.sv, benches/logic_reset_tb.sv | self-checking conversions of the model and the controller's reset test with unknown inputs, in Icarus Verilog |
| Measurement | wastherm/ | Python package that turns simulation output into figures, with pytest tests in tests/ |

The drawn PTAT core is written by layout/ptat_core.py, a klayout.db script that places the kit's SG13_dev PCells and draws its wires; `make gds` runs it and writes build/gds/ptat_core.gds, which is built from source and never committed.

The documents are listed in the following table.

| Document | Content |
|---|---|
| doc/datasheet.rst | sensor datasheet: ports, conversion timing, characteristics at each corner, noise estimate, trim, power, area, limitations |
| doc/ptat_core.rst | PTAT core datasheet: design, split factor, performance, limitations, layout |
| doc/error_budget.rst | offset and start-up budget, from which the mismatch rows take their limits |
| doc/design_review.rst | findings of the design reviews (R1 to R16), with fix and covering bench |
| doc/failures/ | one note for each design failure, with its cause and fix |
| records/crossings.txt | each block's shortest bench at the crossings of process, passives, supply and temperature (`make crossings`) |
| records/supply_ramps.txt | core start-up after supply ramps of 1 µs to 1 ms at tt, ss_cold and ff_hot (`make supply_ramps`) |
| records/mismatch.txt | 200 fixed-seed mismatch samples of the start-up, the offsets, VBE and ΔVBE (`make mismatch`) |
| records/trim_mismatch.txt | trimmed reading of the model over 200 fixed-seed mismatch samples (`make trim_mismatch`) |
| records/noise.txt | noise estimate of VBE, ΔVBE and the sampled front end at tt, from .noise (`make noise`) |

## 3. Building and testing

The project needs ngspice with OSDI support, Icarus Verilog, KLayout (which writes the core's GDS), Magic and Netgen (which `signoff` calls for extraction and LVS), Python 3 with venv, the IHP SG13G2 PDK under PDK_ROOT, the stock OpenROAD flow scripts under FLOW_HOME, and `signoff`, the sign-off command of this machine. `signoff` judges every row of the specification from the benches in signoff/wastherm.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands run the main job. The first builds the project and runs a conversion of 128 cycles on transistors at tt and 27 °C, and prints the ones count of the transistors and of the model. The second runs the tests.

```
make convert
make test
```

The controller's own testbenches run alone with `make logic`, in about a second.

`make plots` draws the reading error, the ones count and the integrator output of a sign-off run into doc/, from the folder in PLOTS_FROM (build/signoff/wastherm/spec by default, which leaves out the runs of the planted faults).

Both of the main commands build what they need first: the Python environment under build/, the controller for co-simulation and the model, compiled with Icarus Verilog, and the core's GDS. `make convert` takes about 17 minutes on one core, most of it in the 128-cycle transient on the extracted core. It prints each simulation as it starts and, every 30 seconds of the transient, the simulated time that it has reached with the wall time, and then the figures. The simulated time comes from a trace of every time point, which adds about 25 MB to the conversion's ngspice log and leaves its waveforms unchanged. `make test` runs the pytest suite and then `signoff run` on each configuration in signoff/, which runs nine such conversions among its benches. On clean clones, CI took 35 minutes on 8 cores (2026-12-25, before the trim bench), and with the trim bench 37 minutes on 6 cores and 92 minutes held to 2 cores with taskset (2026-12-26). The two runs of 2026-12-26 ran at once on one machine, so both times are upper bounds. The continuous integration job, `.ci/run`, installs the packages that it needs, prints the open items and calls `make test`.

## 4. Results

The PTAT core is simulated from its drawn layout, extracted with capacitance only, in every bench that holds it; the OTA, front end, comparator and clock generator are simulated as transistors from their schematics. The figures in the following table come from the CI sign-off runs of 2026-12-25 and 2026-12-26 on clean clones (`signoff run signoff/wastherm.toml`), which gave the same value for every row that they share but converting and model_agreement, and each names the bench that made it and the netlist it ran on. The rows of the trim, converting and model_agreement come from the run of 2026-12-26, whose model takes the full parameter set. The model of the earlier runs, with the core's VBE and ΔVBE at the conversion's temperature and no offsets, counted the same ones as the transistors at ss_cold and 27 °C and one more than them at ff_hot and 85 °C, where the model of 2026-12-26 counts one more at ss_cold and 27 °C and the same ones at ff_hot and 85 °C. Where a row runs at 0, 27 and 85 °C, the worst of the three is given. The counts are transistors less the model over the first 128 cycles of a conversion. Mismatch rows hold 12 fixed-seed samples at tt, 1.2 V and 27 °C, and give the range over them. The logic and flow rows run once, in the tt column.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| reading_temperature | ±2.0 °C | 0.48 °C | 0.43 °C | 0.53 °C | trim | model, parameters from the extracted core and schematics |
| reading_temperature_mismatch | ±2.0 °C | 0 to 0.65 °C | | | trim | model, parameters from the extracted core and schematics |
| reading_temperature_stretch | ±1.0 °C | 0.48 °C | 0.43 °C | 0.53 °C | trim | model, parameters from the extracted core and schematics |
| ratio_accuracy | ≤ 1 % | 0.0183 % | 0.0175 % | 0.0388 % | ratio | extracted core |
| ratio_improvement | ≥ 4 | 25.6 | | | ratio | extracted core |
| power_up | ≤ 200 µs | 16.2 µs | 19.3 µs | 15.7 µs | startup | extracted core |
| supply_shift | ≤ 0.1 % | 0.0018 % | 0.0015 % | 0.0060 % | supply | extracted core |
| converting_typical | ±2 counts | 0 | | | convert | schematic with extracted core, and model |
| converting | ±2 counts | 0 | −1 | 0 | convert | schematic with extracted core, and model |
| model_agreement | ±2 counts | 0 | 0 | 0 | convert at 0 and 85 °C | schematic with extracted core, and model |
| power | ≤ 6 µW | 1.95 µW | | | convert | schematic with extracted core |
| power_stretch | ≤ 3 µW | 1.95 µW | | | convert | schematic with extracted core |
| ota_stability | ≥ 60° | 77.0° | 79.3° | 74.0° | ota_loop | schematic with extracted core |
| core_stability (own) | ≥ 45° | 65.3° | 66.2° | 63.8° | core_loop | extracted core |
| core_split (own) | 0.45 to 0.55 | 0.503 | 0.500 | 0.541 | beta | extracted core |
| ratio_low_supply_cold (own) | ≤ 1 % | 0.0091 % | 0.0065 % | 0.0149 % | ratio at 1.08 V and 0 °C | extracted core |
| startup_release (own) | ≤ 0.5 nA | 0.0011 nA | 0.00016 nA | 0.011 nA | convert | schematic with extracted core |
| conversion_length (own) | 128 cycles | 128 | 128 | 128 | convert | schematic with extracted core |
| conversion_count (own) | 0 counts | 0 | 0 | 0 | convert | schematic with extracted core |
| comparator_decision (own) | ≤ 500 ns | 1.05 ns | 2.27 ns | 0.63 ns | comparator | schematic |
| comparator_polarity (own) | 1 | 1 | 1 | 1 | comparator | schematic |
| clockgen_nonoverlap (own) | ≥ 50 ns | 149 ns | 253 ns | 105 ns | clockgen | schematic |
| clockgen_bottom_plate (own) | ≥ 5 ns | 19.6 ns | 33.3 ns | 13.9 ns | clockgen | schematic |
| clockgen_logic (own) | 1 | 1 | 1 | 1 | clockgen | schematic |
| clockgen_node_low (own) | ≥ −0.1 V | −0.026 V | −0.029 V | −0.041 V | clockgen | schematic |
| clockgen_node_high (own) | ≤ 0.1 V | 0.020 V | 0.038 V | 0.016 V | clockgen | schematic |
| clockgen_current (own) | ≤ 0.2 µA | 0.144 µA | | | clockgen | schematic |
| startup_mismatch_settle (own) | ≤ 200 µs | 15.9 to 16.5 µs | | | startup_mismatch | extracted core |
| startup_mismatch_release (own) | ≤ 0.5 nA | 5.4e-5 to 8.4e-5 nA | | | startup_mismatch | extracted core |
| ota_offset (own) | ±17 mV | −6.1 to +6.5 mV | | | ota_offset | schematic with extracted core |
| comparator_offset (own) | ±18 mV | −16.2 to +9.8 mV | | | comparator_offset | schematic |
| logic_conversion | 0 failures | 0 | | | logic | model with the controller, Icarus |
| logic_reset | 0 unknown outputs | 0 | | | logic | controller, Icarus |
| flow_violations | 0 | 0 | | | flow | controller, stock OpenROAD flow |
| flow_setup_slack | ≥ 0 ns | 4498.09 ns | | | flow | controller, stock OpenROAD flow |
| flow_hold_slack | ≥ 0 ns | 0.104 ns | | | flow | controller, stock OpenROAD flow |

At tt and 27 °C the core gives VBE = 623.6 mV and ΔVBE = 55.04 mV, so 128·μ = 56.67 with α = 9, and both the transistors and the model count 57 ones (convert, schematic with extracted core, and model). The model takes its parameters at each corner and temperature from block runs of the same corner: the core's VBE and ΔVBE from 0 to 85 °C fitted to their physical form, the OTA's gain and offset, the comparator's offset and the capacitor ratios (doc/datasheet.rst, Section 4.2). The trim bench converts with the model for 1024 cycles at every 0.25 °C from 0 to 85 °C, trims at 10 and 75 °C and gives the worst reading error, which quantisation of about 0.7 °C a count dominates. The rows above come from its earlier 5 °C grid, which met that sawtooth at arbitrary phases. On the 0.25 °C grid the same parameters read 0.51, 0.52 and 0.60 °C at tt, ss_cold and ff_hot (doc/datasheet.rst, Section 4.3). The trim's 200-sample run, still on the 5 °C grid, is in records/trim_mismatch.txt.

The logic bench runs the model with the controller inside through three 1024-cycle conversions, two of them back to back and one after a reset in the middle of a conversion, and checks the count against a reference that the bench computes from the same decisions, sel against the decision of the cycle before, and done and busy at every cycle (benches/logic_tb.sv). The reset test drives the controller alone with unknown and toggling inputs under reset and checks that no output is unknown from the first clk edge (benches/logic_reset_tb.sv). Of 12317 checks none failed, with counts of 454, 473 and 415 in the three conversions, at 27, 40 and 0 °C.

The controller (CYCLES = 1024) goes through the stock OpenROAD flow for ihp-sg13g2 with a 10 µs clock, timed at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with 5 % early and late derates on the extracted parasitics. In that run the worst setup slack was 4498.09 ns at the slow corner, because the outputs were given 20 % of the period. sel and int_rst must settle within the clock generator's shortest non-overlap of 105 ns (clockgen_nonoverlap at ff_hot), so their output delay is now the period less 105 ns, and `make flow` gives a worst setup slack of 103.81 ns at the slow corner, on the path into sel, and a worst hold slack of 0.110 ns at the fast corner, which follows the 0.1 ns hold margin of the flow's repair, with no violation. The routed design has no DRC violation and no unrouted net, with 39 flip-flops and 3756 µm² of cells at 35 % utilization of the core. The flow takes about 2.5 minutes on two threads.

The PTAT core's own configuration (`signoff run signoff/ptat_core.toml`) ends SIGNOFF PASS in a run of 2026-12-26 on the redrawn layout: DRC of the kit's KLayout deck with no error, LVS by Magic and Netgen matched, 10302 µm², and no violation of the project's own LU.b and wide-metal checks (doc/ptat_core.rst, Section 6). The layout places Q4's reference and diverted shares, four units each, symmetric about Qb at the centre of the bipolar array, and the mirror's reference and its outputs into B and CB as halves about the centre of the mirror row, so every matched group shares one centroid.

## 5. Open items

Every figure that misses its limit, and every row or part of the specification not built yet, stands in signoff/pending with its reason. CI prints that list.
