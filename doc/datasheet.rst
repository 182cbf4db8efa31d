==================
Wastherm datasheet
==================

1. Description
==============

Wastherm is a microwatt die-temperature sensor for IHP SG13G2, which reads 0 to 85 °C on a 1.08 to 1.32 V analog supply after a two-point trim. A self-biased ΔVBE core of npn13G2 units, with split-collector base-current compensation, delivers VBE and ΔVBE. A first-order incremental delta-sigma loop balances α·C_u·ΔVBE against C_u·VBE on a switched-capacitor integrator around a folded-cascode OTA, with α = 9. A StrongARM comparator decides once a cycle, and a SystemVerilog controller counts the ones of a 1024-cycle conversion at 100 kHz. The ones count N1 is close to 1024·μ, where μ = α·ΔVBE / (VBE + α·ΔVBE), and the trim of Section 6 turns it into °C.

The blocks are connected as follows.

::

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

The PTAT core, the front end, the OTA and the comparator are drawn and simulated from their extracted layouts. The clock generator is simulated as transistors from its schematic, and the controller runs through the stock OpenROAD flow.

2. Ports
========

The IP has the ports listed in the following table.

+-------------+-----------+----------------------------------------------------------+
| Port        | Direction | Description                                              |
+=============+===========+==========================================================+
| vdda        | supply    | analog supply, 1.08 to 1.32 V                            |
+-------------+-----------+----------------------------------------------------------+
| vssa        | supply    | analog ground                                            |
+-------------+-----------+----------------------------------------------------------+
| vddd        | supply    | logic supply of the controller and its output drivers    |
+-------------+-----------+----------------------------------------------------------+
| clk         | input     | conversion clock, 100 kHz                                |
+-------------+-----------+----------------------------------------------------------+
| rst_n       | input     | asynchronous reset, active low                           |
+-------------+-----------+----------------------------------------------------------+
| start       | input     | starts one conversion, sampled at the rising edge of clk |
+-------------+-----------+----------------------------------------------------------+
| count[10:0] | output    | ones count of the last conversion, held until the next   |
|             |           | one ends                                                 |
+-------------+-----------+----------------------------------------------------------+
| done        | output    | high for one clk cycle when a conversion ends            |
+-------------+-----------+----------------------------------------------------------+
| busy        | output    | high while a conversion is in progress                   |
+-------------+-----------+----------------------------------------------------------+

The logic interface is characterised at the levels of the following table. The controller's inputs and outputs sit on vddd, and the analog blocks on vdda. Only the conditions of the table were simulated.

+-------------------------------+------------------------------------------------------------------+
| Item                          | Condition                                                        |
+===============================+==================================================================+
| vddd                          | 1.08 to 1.32 V, equal to vdda at each corner of Section 4, and   |
|                               | the flow's slow and fast Liberty corners at 1.08 and 1.32 V      |
+-------------------------------+------------------------------------------------------------------+
| clk, rst_n, start             | driven rail to rail on vddd through 200 Ω (clk) and 1 kΩ, with   |
|                               | 5 ns edges; the co-simulated controller reads below 0.4·vddd as  |
|                               | low and above 0.6·vddd as high                                   |
+-------------------------------+------------------------------------------------------------------+
| clk                           | 100 kHz with a 50 % duty cycle. Each phase of 5 µs holds the     |
|                               | clock generator's non-overlap (at most 253 ns at ss_cold) and the|
|                               | settling of vcm and the integrator; other periods and duty       |
|                               | cycles were not simulated                                        |
+-------------------------------+------------------------------------------------------------------+
| count, done, busy             | vddd levels, loaded by 1 MΩ in the benches                       |
+-------------------------------+------------------------------------------------------------------+

3. Conversion timing
====================

3.1 Conversion sequence
-----------------------

Each clk period is one cycle of the loop. Phase 1 runs while clk is low, and both input capacitors sample in it whatever the decision (α·C_u on ΔVBE, C_u with its bottom plate at vssa). Phase 2 runs while clk is high, and the selected capacitor transfers its charge into C_int (α·C_u for sel = 0, C_u from VBE for sel = 1). The comparator is strobed with the bottom plates of phase 1, from the falling edge of clk until 14 to 33 ns after the rising edge, and has the 5 µs of phase 1 to decide. The controller latches the decision at the rising edge and sets sel for the phase 2 that starts there, so the loop has one cycle of delay.

A conversion follows the rising clk edges in the following table, counted from the edge n that samples start.

+-------------------------------+--------------------------------------------------------------+
| Rising clk edge               | Event                                                        |
+===============================+==============================================================+
| n                             | start is high and the controller is idle, so busy is         |
|                               | asserted.                                                    |
+-------------------------------+--------------------------------------------------------------+
| n + 1                         | int_rst falls and releases the integrator. The first         |
|                               | transfer, in the phase 2 that follows, takes sel = 0.        |
+-------------------------------+--------------------------------------------------------------+
| n + 1 + k, for k = 1 to 1023  | sel takes the decision that the comparator made after        |
|                               | transfer k − 1, and steers transfer k.                       |
+-------------------------------+--------------------------------------------------------------+
| n + 1025                      | done is asserted for one cycle, busy and sel fall, int_rst   |
|                               | rises, and count takes the ones of the 1024 transfers.       |
+-------------------------------+--------------------------------------------------------------+
| n + 1026                      | done falls. A start that is still high begins the next       |
|                               | conversion here.                                             |
+-------------------------------+--------------------------------------------------------------+

The transfers take 1024 cycles from the fall of int_rst to the rise of done, which is 10.24 ms at 100 kHz. With start held high, one conversion ends every 1026 cycles. start is ignored while busy is high. rst_n aborts a conversion at once and returns the controller to idle, with count cleared, int_rst high and sel low. These sequences are checked by the logic testbenches in Icarus Verilog. The logic bench runs the model with the controller inside through three 1024-cycle conversions, two of them back to back and one after a reset in the middle of a conversion, and checks the count against a reference computed from the same decisions, sel against the decision of the cycle before, and done and busy at every cycle. The reset test drives the controller alone with unknown and toggling inputs under reset and checks that no output is unknown from the first clk edge. In ``make logic`` of 2026-12-26 none of 12317 checks failed, with counts of 454, 473 and 415 at 27, 40 and 0 °C, and no output was unknown.

The controller (CYCLES = 1024) goes through the stock OpenROAD flow for ihp-sg13g2 with a 10 µs clock, timed at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with 5 % early and late derates on the extracted parasitics. sel and int_rst must settle within the clock generator's shortest non-overlap, 105 ns at ff_hot, so their output delay is the period less 105 ns. In ``make flow`` of 2026-12-26 the worst setup slack is 103.81 ns at the slow corner, on the path into sel, and the worst hold slack 0.110 ns at the fast corner, with no DRC violation and no unrouted net. The routed controller has 39 flip-flops and 3756 µm² of cells at 35 % utilization.

3.2 Power-up
------------

start must be asserted no earlier than 50 µs after vdda has reached its final value. The slowest start-up of the core takes 9.3 µs after the end of a 10 µs ramp (power_up, ss_cold) and 11.5 µs after a 1 µs ramp (supply-ramp record, ss_cold), so the wait holds more than four times the worst. The clock may run and rst_n may be released during the wait.

The first_conversion bench checks this sequence at tt on the whole circuit (core, front end, OTA and comparator extracted, clock generator from its schematic): the supplies ramp over 10 µs, clk runs from time zero, rst_n is released at 12.5 µs and start is asserted at 60 µs, with the co-simulated controller built for 16 cycles. Its figures are given in the following table, from the sign-off run of signoff/wastherm.toml of 2026-12-26 on commit 0ac0b49 (``signoff run`` in the working tree).

+---------------------------------------------+-----------+----------+
| Figure                                      | Limit     | tt       |
+=============================================+===========+==========+
| Rising clk edges from the fall of int_rst   | 16        | 16       |
| to the rise of done                         |           |          |
+---------------------------------------------+-----------+----------+
| Count on the pins less the ones of sel      | 0         | 0        |
+---------------------------------------------+-----------+----------+
| Integrator state, transistors less model,   | ≤ 0.44 mV | 0.421 mV |
| over the 16 transfers                       |           |          |
+---------------------------------------------+-----------+----------+

4. Electrical characteristics
=============================

The sensor is specified at the three corners of the following table. The logic supply vddd equals vdda at each corner.

+---------+-----+--------+-------------+--------------------------------+
| Corner  | MOS | Supply | Temperature | Resistors, capacitors, npn13G2 |
+=========+=====+========+=============+================================+
| tt      | tt  | 1.2 V  | 27 °C       | typical                        |
+---------+-----+--------+-------------+--------------------------------+
| ss_cold | ss  | 1.08 V | 0 °C        | wcs                            |
+---------+-----+--------+-------------+--------------------------------+
| ff_hot  | ff  | 1.32 V | 85 °C       | bcs                            |
+---------+-----+--------+-------------+--------------------------------+

4.1 Nominal devices
-------------------

The characteristics with nominal devices are given in the following table. Every figure comes from the sign-off run of signoff/wastherm.toml of 2026-12-26 on commit 0ac0b49 (``signoff run`` in the working tree), of the bench named in its row at all three corners, except the OTA phase margin. That run's ota_loop bench found no operating point at tt, and the margins come from ``signoff sim`` runs of ota_loop at each corner with the 1 TΩ node shunt that was added then (design failure note "OTA loop operating point with the comparator extracted"). In the Netlist column, four blocks extracted means the core, the front end, the OTA and the comparator from their extracted layouts, with the clock generator from its schematic. The VBE rows are at each corner's own temperature ("Wastherm PTAT core", Sections 4.2 and 5.1). The limits are those of the specification, or the project's own rows where the specification sets none. The transistor conversion runs the first 128 cycles of a conversion, and the model runs the same cycles at the same corner. The integrator state is read at the end of each phase 1 and compared with the model's, steered by the transistors' own decisions.

+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Parameter                  | Limit     | tt        | ss_cold    | ff_hot    | Bench        | Netlist          |
+============================+===========+===========+============+===========+==============+==================+
| VBE of Qb                  |           | 623.6 mV  | 667.7 mV   | 533.2 mV  | convert      | extracted core   |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| ΔVBE at 1.2 V              |           | 55.039 mV | 49.862 mV  | 66.323 mV | supply       | extracted core   |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| ΔVBE shift, 1.08 to 1.32 V | ≤ 0.1 %   | 0.0018 %  | 0.0015 %   | 0.0048 %  | supply       | extracted core   |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Collector-current ratio    | ≤ 1 %     | 0.0098 %  | 0.0058 %   | 0.0337 %  | ratio        | extracted core   |
| error, worst of 0, 27 and  |           |           |            |           |              |                  |
| 85 °C                      |           |           |            |           |              |                  |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Start-up after a 10 µs     | ≤ 200 µs  | 15.9 µs   | 18.9 µs    | 15.6 µs   | startup      | extracted core   |
| supply ramp                |           |           |            |           |              |                  |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Start-up injector current  | ≤ 0.5 nA  | 0.0012 nA | 0.00017 nA | 0.012 nA  | convert      | four blocks      |
| during a conversion, worst |           |           |            |           |              | extracted        |
| of 0, 27 and 85 °C         |           |           |            |           |              |                  |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Core loop phase margin     | ≥ 45°     | 67.6°     | 69.0°      | 65.2°     | core_loop    | extracted core   |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| OTA phase margin in the    | ≥ 60°     | 78.4°     | 76.6°      | 80.2°     | ota_loop     | core, front end, |
| transfer phase             |           |           |            |           |              | OTA and          |
|                            |           |           |            |           |              | comparator       |
|                            |           |           |            |           |              | extracted        |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| OTA gain over the swing of | ≥ 70 dB   | 74.0 dB   | 74.5 dB    | 72.2 dB   | convert      | four blocks      |
| a conversion and 47 mV     |           |           |            |           |              | extracted        |
| beyond, worst of 0, 27 and |           |           |            |           |              |                  |
| 85 °C                      |           |           |            |           |              |                  |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Junction leakage into the  | ≤ 0.2 pA  | 0.118 pA  | 0.116 pA   | 0.123 pA  | summing_leak | core, front end  |
| summing node, worst of 0   |           |           |            |           |              | and OTA          |
| and 85 °C                  |           |           |            |           |              | extracted        |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Comparator decision time   | ≤ 500 ns  | 1.71 ns   | 4.34 ns    | 1.03 ns   | comparator   | extracted        |
| at 1 mV                    |           |           |            |           |              | comparator       |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Clock phase non-overlap    | ≥ 50 ns   | 149 ns    | 253 ns     | 105 ns    | clockgen     | schematic        |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Ones of 128 cycles at 27   | ±2 counts | 0         | 0          | 0         | convert      | four blocks      |
| °C, transistors less model |           |           |            |           |              | extracted, and   |
|                            |           |           |            |           |              | model            |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Ones of 128 cycles at 0    | ±2 counts | 0         | +1 at 0 °C | 0         | convert      | four blocks      |
| and 85 °C, transistors     |           |           |            |           |              | extracted, and   |
| less model, worst          |           |           |            |           |              | model            |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+
| Integrator state,          | ≤ 3.5 mV  | 3.56 mV,  | 7.56 mV,   | 1.75 mV   | convert      | four blocks      |
| transistors less model,    |           | not met   | not met    |           |              | extracted, and   |
| over 128 transfers, worst  |           |           |            |           |              | model            |
| of 0, 27 and 85 °C         |           |           |            |           |              |                  |
+----------------------------+-----------+-----------+------------+-----------+--------------+------------------+

At tt and 27 °C, 128·μ is 56.73, and both the transistors and the model count 57 ones. At ss_cold and 0 °C the transistors count 52 ones and the model 51. The integrator state follows the model within 2.02 and 2.69 mV at tt and 0 and 27 °C and within 0.51, 1.75 and 1.36 mV at ff_hot and 0, 27 and 85 °C, and misses the limit at tt and 85 °C (3.56 mV) and at ss_cold (3.73, 4.65 and 7.56 mV at 0, 27 and 85 °C), where vcm is still settling at the end of phase 1 (Section 9). The mean current into the summing node, which the model takes (Section 4.2), is at most 1.2 pA at ff_hot and mostly gate current, while the junction leakage above is at most 0.12 pA.

4.2 Model parameters
--------------------

The real-number model (model/wastherm_model.sv) takes the parameters of the following table. The trim bench and the convert bench take them afresh at every corner and mismatch sample from their own block runs (wastherm/parameters.py). The core, the front end in phase 1 and the OTA closed through a 0 V source are powered up in a transient and then swept in temperature from 0 to 85 °C in 5 °C steps. VBE and ΔVBE are read at the core's ports, and the OTA's offset as its output less vcm. An AC run at the corner's temperature gives the OTA's gain, the comparator offset bench gives V_c, and the charge-transfer bench of the front end alone gives α, C_int/C_u and C_u from the charges that its capacitors transfer (Section 8.2). The summing_leak bench gives the mean current into the summing node over a cycle (phase 1 and the mean of both transfers, each half a cycle). VG0, VBE(Tr) and η are fitted by least squares to the 18 VBE points with m = 1 and Tr = 27 °C, and r and tn to the 18 ΔVBE points, in the forms

    VBE(T)  = VG0 − (VG0 − VBE(Tr))·T/Tr − (η − m)·(kT/q)·ln(T/Tr)
    ΔVBE(T) = (kT/q)·ln(8·r)·(1 + tn·(T − Tr))

of "Analysis and Design of Analog Integrated Circuits" (Gray, Hurst, Lewis and Meyer), Section 4.4.3. V_os enters the model at the temperature of each conversion, linear between the swept points. The charge balance of a transfer, with the OTA's finite gain A, is

    C_iv·(1 + 1/A)·v' + (C_s/A)·v' = C_iv·(1 + 1/A)·v − C_u·(VBE − V_os) + x_d·C_u·ΔVBE − I_leak·t      (VBE transfer, C_s = C_u)
    C_id·(1 + 1/A)·v' + (C_s/A)·v' = C_id·(1 + 1/A)·v + α·C_u·(ΔVBE + V_os) + x_v·C_u·VBE − I_leak·t   (ΔVBE transfer, C_s = α·C_u)

where v is the integrator output less vcm before the transfer and v' after it, t the time since the transfer before, and the comparator decides v' > V_c. In the drawn array the top plate that is joined to the summing node couples to the bottom plate of the other group, which steps in the same phase 2, so a part x_v of VBE enters each ΔVBE transfer and a part x_d of ΔVBE each VBE transfer. The integrating capacitance C_iv of a VBE transfer and C_id of a ΔVBE transfer differ by the coupling of each top plate to the output. The charge-transfer bench measures all five of α, C_iv/C_u, C_id/C_u, x_v and x_d. The values are those of the trim bench in the sign-off run of signoff/wastherm.toml of 2026-12-26 on commit 0ac0b49 (``signoff run`` in the working tree, core, front end, OTA and comparator extracted).

+-------------------+-------------------------------------------+-------------+-------------+-------------+
| Name              | Parameter                                 | tt          | ss_cold     | ff_hot      |
+===================+===========================================+=============+=============+=============+
| vg0               | VG0, bandgap voltage extrapolated to 0 K  | 0.97913 V   | 0.97902 V   | 0.98089 V   |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| vbe_tr            | VBE(Tr) of Qb at Tr = 27 °C (tr_c)        | 623.60 mV   | 629.01 mV   | 620.29 mV   |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| eta               | η, temperature exponent of the saturation | 4.258       | 4.255       | 4.191       |
|                   | current                                   |             |             |             |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| m                 | temperature exponent of the operating     | 1           | 1           | 1           |
|                   | current, which is PTAT                    |             |             |             |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| r                 | collector-current density ratio over 8,   | 1.0498      | 1.0498      | 1.0501      |
|                   | at Tr                                     |             |             |             |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| tn                | relative slope of ΔVBE/(kT/q) per kelvin  | 1.69e-4     | 1.68e-4     | 1.75e-4     |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| alpha             | α, ΔVBE capacitor over C_u                | 9.0189      | 9.0175      | 9.0209      |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| cint_ratio        | C_iv, C_int over C_u in a VBE transfer    | 10.0165     | 10.0152     | 10.0176     |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| cint_dvbe_ratio   | C_id, C_int over C_u in a ΔVBE transfer   | 10.0235     | 10.0213     | 10.0267     |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| cross_vbe         | x_v, part of VBE in a ΔVBE transfer       | −0.00287    | −0.00259    | −0.00325    |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| cross_dvbe        | x_d, part of ΔVBE in a VBE transfer       | +0.01031    | +0.00939    | +0.01132    |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| gain              | A, OTA open-loop gain at the corner's     | 7094        | 8567        | 5535        |
|                   | temperature                               |             |             |             |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| vos               | V_os, OTA input offset at the corner's    | +38.1 µV    | +17.3 µV    | +87.0 µV    |
|                   | temperature                               |             |             |             |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| vc                | V_c, comparator offset                    | −0.248 mV   | −0.246 mV   | −0.248 mV   |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| leak              | I_leak, mean current into the summing     | 0.53 pA     | 0.20 pA     | 1.16 pA     |
|                   | node                                      |             |             |             |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
| cu                | C_u at the corner, from the charge it     | 24.98 fF    | 27.38 fF    | 22.58 fF    |
|                   | transfers                                 |             |             |             |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
|                   | largest VBE fit residual                  | 0.008 mV    | 0.009 mV    | 0.004 mV    |
+-------------------+-------------------------------------------+-------------+-------------+-------------+
|                   | largest ΔVBE fit residual                 | 0.003 mV    | 0.002 mV    | 0.010 mV    |
+-------------------+-------------------------------------------+-------------+-------------+-------------+

The slope tn of ΔVBE/(kT/q) comes from the npn13G2 card's emission coefficient, whose own temperature coefficient is 1.5·10⁻⁴ per kelvin, and its reverse Early voltage. With it the fit follows the swept ΔVBE within 0.010 mV. I_leak is nearly flat in temperature, because most of it is the gate current of the switch that is on and of the OTA's input device. The junction leakage of the switches, which rises with temperature, is at most 0.12 pA (Section 4.1).

4.3 Trimmed reading
-------------------

The trim bench converts with the model for 1024 cycles at every 0.25 °C from 0 to 85 °C, 341 conversions in one run of the model, trims at 10 and 75 °C (Section 6) and reads the other temperatures through the trim. Between two count steps the error falls by 1 °C for every degree, so the grid reads the worst error low by at most 0.25 °C. Its figures with nominal devices are given in the following table, from the sign-off run of signoff/wastherm.toml of 2026-12-26 on commit 0ac0b49 (``signoff run`` in the working tree, model with parameters from the extracted core, front end, OTA and comparator).

+------------------------------------+-----------+-----------+-----------+-----------+
| Figure                             | Limit     | tt        | ss_cold   | ff_hot    |
+====================================+===========+===========+===========+===========+
| Worst reading error after trim,    | ±2.0 °C   | −0.48 °C  | +0.54 °C  | −0.46 °C  |
| 0 to 85 °C                         | (stretch  | at 1 °C   | at 79.25  | at 1.75   |
|                                    | ±1.0 °C)  |           | °C        | °C        |
+------------------------------------+-----------+-----------+-----------+-----------+
| Ones count at 0 °C                 |           | 413       | 411       | 414       |
+------------------------------------+-----------+-----------+-----------+-----------+
| Ones count at 85 °C                |           | 539       | 536       | 541       |
+------------------------------------+-----------+-----------+-----------+-----------+
| Trim slope, one count              |           | 0.677 °C  | 0.684 °C  | 0.670 °C  |
+------------------------------------+-----------+-----------+-----------+-----------+

Under mismatch, the 12 fixed-seed samples at tt of the same run read within 0.46 to 0.73 °C (worst sample 1). The reading error is shown in the following figure, for each corner and each of the 12 samples.

.. image:: reading_error.png

The ones count rises by about 1.5 counts per kelvin, as shown in the following figure from the same run.

.. image:: ones_count.png

The integrator output of the transistor conversion at tt and 27 °C in the same run (convert bench, core, front end, OTA and comparator extracted) is shown in the following figure over its first eight cycles. Each step settles within the clk phase that makes it, and the spikes mark the switch edges.

.. image:: integrator.png

4.4 Mismatch
------------

The spread under device mismatch is given in the following table, from 200 fixed-seed samples at tt, 1.2 V and 27 °C (``make mismatch`` of 2026-12-26, "Mismatch sweep of 200 samples at tt, 1.2 V and 27 C"), with the core, the front end, the OTA and the comparator from their extracted layouts, and every sample of every bench has a value. The trim of Section 6 removes the spread of ΔVBE as a change of slope. The last two rows come from 200 samples of the trim bench (``make trim_mismatch``, "Trimmed reading of the model over 200 mismatch samples at tt, 1.2 V"), in which every sample takes its model parameters from its own block runs. That record of 2026-12-26 reads on the 0.25 °C grid with the core, the front end, the OTA and the comparator extracted. Samples 44 and 153 have no value there, because the operating point of their gain run fell back to ngspice's transient and ended with ΔVBE 0.6 to 0.7 mV from the powered-up state, more than the 0.5 mV that the model's reader accepts, so those rows hold 198 samples.

+------------------------------------+----------------------+----------+----------+
| Figure                             | Range                | Sigma    | Limit    |
+====================================+======================+==========+==========+
| VBE of Qb                          | 610.8 to 643.8 mV    | 4.26 mV  |          |
+------------------------------------+----------------------+----------+----------+
| ΔVBE                               | 46.87 to 69.28 mV    | 2.95 mV  |          |
+------------------------------------+----------------------+----------+----------+
| OTA input offset                   | −6.54 to +7.15 mV    | 2.57 mV  | ±17 mV   |
+------------------------------------+----------------------+----------+----------+
| Comparator offset                  | −12.75 to +13.25 mV  | 4.89 mV  | ±18 mV   |
+------------------------------------+----------------------+----------+----------+
| Start-up after a 10 µs supply ramp | 15.64 to 16.71 µs    | 0.20 µs  | ≤ 200 µs |
+------------------------------------+----------------------+----------+----------+
| Worst reading error after trim,    | 0.39 to 0.84 °C      | 0.10 °C  | ±2.0 °C  |
| 0 to 85 °C                         |                      |          |          |
+------------------------------------+----------------------+----------+----------+
| Trim slope, one count              | 0.625 to 0.730 °C    | 0.020 °C |          |
+------------------------------------+----------------------+----------+----------+

5. Resolution
=============

The noise of a reading is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise of VBE and ΔVBE comes from a .noise analysis of the core with its real loads (front end, OTA and comparator), at the static operating point of the phase in which each voltage is sampled. The kT/C noise is computed from the kit's capacitance of the sampling capacitors. The OTA's noise is read in the same deck at the summing node against vcm, with the OTA in unity feedback through the integrator reset and biased from the core as in the integrator. Up to the loop's bandwidth this is its input-referred noise, and the loop limits it above. A transfer feeds back less than all of the output, so the estimate errs high. vcm's own noise, which the summing node follows, drops out of the difference.

The incremental loop weighs every transfer of a conversion equally, so the count follows the mean of the sampled voltages. Noise that changes from cycle to cycle is averaged over the 1024·(1 − μ) transfers of ΔVBE and the 1024·μ transfers of VBE, and its variance falls with their number. Noise slower than 1/(2·10.24 ms) = 48.8 Hz is common to all samples of a conversion and is taken whole. Noise below 1 Hz is left out, because it moves successive readings together as a drift. The wide band of each voltage ends at the noise bandwidth of its sampling capacitor with the on-resistance of its switches. Each transfer takes kT/C twice (sampling and transfer), and the total is referred to the reading through the sensitivity of μ and the count slope at the operating point. The OTA's noise enters each transfer as its offset does, as α·v on a ΔVBE transfer and v on a VBE transfer in units of C_u, and moves the count by that charge over VBE + α·ΔVBE. Its low band therefore moves the count by 1024·α·(VBE + ΔVBE)/(VBE + α·ΔVBE)² per volt, about 5000 counts a volt at tt. Its flicker noise below 1 Hz is a drift after the trim, and is not part of the figures.

The figures are given in the following table, from ``make noise`` of 2026-12-26 at tt, 1.2 V and 27 °C ("Noise estimate at tt, 1.2 V and 27 C"), with the core, the front end, the OTA and the comparator from their extracted layouts.

+----------------------------------------------+------------------+
| Figure                                       | Value            |
+==============================================+==================+
| ΔVBE noise, 1 to 48.8 Hz                     | 33.6 µV rms      |
+----------------------------------------------+------------------+
| ΔVBE noise, 48.8 Hz to 70.7 MHz              | 325 µV rms       |
+----------------------------------------------+------------------+
| VBE noise, 1 to 48.8 Hz                      | 49.8 µV rms      |
+----------------------------------------------+------------------+
| VBE noise, 48.8 Hz to 238.5 MHz              | 484 µV rms       |
+----------------------------------------------+------------------+
| kT/C of one sampling of α·C_u (nine units)   | 136.7 µV rms     |
+----------------------------------------------+------------------+
| kT/C of one sampling of C_u (24.64 fF)       | 410.1 µV rms     |
+----------------------------------------------+------------------+
| OTA noise at the summing node, 1 to 48.8 Hz  | 34.0 µV rms      |
+----------------------------------------------+------------------+
| OTA noise at the summing node, 48.8 Hz to    | 392 µV rms       |
| 238.5 MHz                                    |                  |
+----------------------------------------------+------------------+
| The OTA's share of the count noise           | 0.19 counts rms  |
+----------------------------------------------+------------------+
| Noise of a 1024-cycle count                  | 0.25 counts rms  |
+----------------------------------------------+------------------+
| Noise of one reading                         | 0.17 °C rms      |
+----------------------------------------------+------------------+

The OTA gives 0.19 counts rms and the core and sampling 0.17 counts rms, and both shares come mostly from their low bands. The OTA's low band of 34 µV is common to the 1024 transfers and moves the count by about 0.17 counts. Of the core's share, nearly all came from the flicker noise of the mirror's two output devices (1 µm by 1 µm), which set the ratio of the collector currents of Qa and Qb, in a hand run of the same bench at tt with the noise of each device listed. The wide-band noise of vcm, against which the top plates sample and give up their charge, is not included. Comparator noise, like the comparator's offset, reaches the count only once, through the final state of the integrator ("Wastherm offset and start-up budget", Section 2).

The quantisation step of a trimmed reading is one count, the trim slope of Section 4.3, and it leaves as much error as the worst errors found there. The noise of one reading is well below it.

6. Trim
=======

The count rises almost linearly with temperature, and the two-point trim removes a shift of the count and a change of its slope ("Wastherm offset and start-up budget", Section 3). The die is held at T1 = 10 °C and at T2 = 75 °C in turn, one 1024-cycle conversion is made at each, and the two counts N10 and N75 are stored. A reading is then the temperature that the line through the two points gives for a count N:

.. code-block:: text

    T(N) = T1 + (T2 − T1)·(N − N10) / (N75 − N10) = offset + slope·N

The counts at the trim points and the counts read later must be of the same kind, either ones counts of 1024 cycles or their fraction of the cycles.

6.1 Untrimmed spread
--------------------

Without a trim of its own, a part reads through a typical line, and the spread of its count becomes reading error. The spread over 200 fixed-seed mismatch samples at tt and 1.2 V is given in the following table, from the record "Trimmed reading of the model over 200 mismatch samples at tt, 1.2 V" (``make trim_mismatch`` of 2026-12-26, model with parameters from the extracted core, front end, OTA and comparator, 198 samples with a value, Section 4.4). The reading spread is the count spread times the typical slope of 0.677 °C a count (Section 6.2). Most of it comes from the core mirror's mismatch, which moves the density ratio of Qa and Qb (the fitted r has a sigma of 11.2 % over the same samples).

+------------------------------------+------------------+----------------+----------------------+
| Figure                             | Range            | 3σ             | 3σ as reading        |
+====================================+==================+================+======================+
| Ones count at 0 °C                 | 361 to 466       | 54.9 counts    | 37.2 °C              |
+------------------------------------+------------------+----------------+----------------------+
| Ones count at 85 °C                | 493 to 584       | 46.0 counts    | 31.1 °C              |
+------------------------------------+------------------+----------------+----------------------+

The trim is therefore needed on every part, since 3σ of the untrimmed reading is about 20 times the ±2.0 °C limit.

6.2 Trim coefficients and storage
---------------------------------

The typical coefficients come from the trim bench at tt with nominal devices in the clean-clone sign-off run of 2026-12-26 on commit 64bb843 (``.ci/run``, model with parameters from the extracted core and the schematics of the other blocks), and are given in the following table. The sign-off run of signoff/wastherm.toml on commit 0ac0b49, with the core, front end, OTA and comparator extracted, gives the same slope.

+------------------------------------+------------------+
| Coefficient                        | tt               |
+====================================+==================+
| N10, count at 10 °C                | 428              |
+------------------------------------+------------------+
| N75, count at 75 °C                | 524              |
+------------------------------------+------------------+
| slope = 65 °C / (N75 − N10)        | 0.6771 °C/count  |
+------------------------------------+------------------+
| offset = 10 °C − slope·N10         | −279.79 °C       |
+------------------------------------+------------------+

The trim is fixed exactly by its two counts, so they are what is stored. N10 needs 11 bits, as the count port does (0 to 1024). N75 − N10 lies between 88 and 107 counts over the 200 samples of the trim mismatch record (the trim slope of 0.607 to 0.739 °C a count), so 7 bits (up to 127) hold it with room, and the whole trim takes 18 bits. Stored as offset and slope instead, they take about 30 bits to stay within 0.05 °C of the exact line over counts of 0 to 1024 (the slope as a 14-bit fraction, the offset signed in steps of 1/32 °C).

6.3 Accuracy of the trim temperatures
-------------------------------------

The die temperatures at the two trim points are taken as exactly 10 and 75 °C. When the die is in fact at T1 + δ1 and T2 + δ2, the stored counts belong to those temperatures, and with a count linear in temperature the reading at a true temperature T is, to first order in δ,

.. code-block:: text

    T(N) − T = −(δ1·(T2 − T) + δ2·(T − T1)) / (T2 − T1)

The error interpolates the two trim-temperature errors with the opposite sign, and is extrapolated beyond them. An error common to both points (δ1 = δ2 = δ) shifts every reading by −δ. Errors of opposite sign tilt the line, and give their largest effect at the ends of the range, 1.31·δ at 0 °C and at 85 °C, since (75 + 10)/65 = 1.31. A trim-temperature uncertainty of ±δ thus adds up to ±1.31·δ to the reading. The worst trimmed error of the model with nominal devices is 0.58 °C (ss_cold, Section 4.3), which leaves ±1.08 °C of trim-temperature uncertainty within the ±2.0 °C limit and ±0.32 °C within the ±1.0 °C stretch. The worst of the 12 mismatch samples of the same run read 0.71 °C, which leaves ±0.98 °C and ±0.22 °C.

6.4 Software interface
----------------------

The trim is the Python module ``wastherm.trim``, whose interface is listed in the following table. Every input must be a finite number, and an input that is not raises ``MeasurementError``.

+--------------------------------+------------------------------------------------------------+
| Name                           | Description                                                |
+================================+============================================================+
| two_point_trim(points,         | Returns the Trim through the counts at the two trim        |
| temperatures=(10, 75),         | temperatures. points holds (temperature in °C, count)      |
| full_scale=1024)               | pairs in any order, and may be a whole sweep. full_scale   |
|                                | is the count of a conversion of ones alone (1024 for ones  |
|                                | counts of 1024 cycles, 1 for fractions). Raises            |
|                                | MeasurementError when a trim temperature has no count or   |
|                                | two different counts, when a trim count lies outside 0 to  |
|                                | full_scale, or when the count does not rise from the lower |
|                                | to the upper trim temperature (equal or swapped counts).   |
+--------------------------------+------------------------------------------------------------+
| Trim.slope, Trim.offset,       | The line, in °C per count and °C, and the full-scale       |
| Trim.full_scale                | count.                                                     |
+--------------------------------+------------------------------------------------------------+
| Trim.reading(count)            | Returns offset + slope·count, the temperature in °C for a  |
|                                | count. Raises MeasurementError for a count outside 0 to    |
|                                | full_scale, which no conversion can give.                  |
+--------------------------------+------------------------------------------------------------+
| worst_error(trim, points)      | Returns Worst(error, temperature) for the point whose      |
|                                | reading error has the largest magnitude. The error is the  |
|                                | reading less the true temperature and keeps its sign. Of   |
|                                | equal magnitudes the lowest temperature is given.          |
+--------------------------------+------------------------------------------------------------+

7. Power
========

Power is specified at tt, 1.2 V and 27 °C, and is given in the following table from the sign-off run of signoff/wastherm.toml of 2026-12-26 on commit 0ac0b49 (``signoff run`` in the working tree). The convert bench averages the power of vdda over the first 128 cycles after the integrator is released. The first_conversion bench averages the power of vdda while the clock runs before start, and the power of vddd over its 16 transfers. The vddd figure holds the two logic drivers of sel and int_rst, which drive the clock generator's gates and their wire loads. The co-simulated controller and its bridges draw no supply current, so the controller's own power is not in it.

+----------------------------+----------------+-----------+------------------+------------------+
| Figure                     | Limit          | Value     | Bench            | Netlist          |
+============================+================+===========+==================+==================+
| Mean vdda power during a   | ≤ 6 µW         | 2.37 µW   | convert          | four blocks      |
| conversion                 | (stretch ≤ 3   |           |                  | extracted        |
|                            | µW)            |           |                  |                  |
+----------------------------+----------------+-----------+------------------+------------------+
| Mean vdda power while idle |                | 2.37 µW   | first_conversion | four blocks      |
| with the clock running     |                |           |                  | extracted        |
+----------------------------+----------------+-----------+------------------+------------------+
| Mean vddd power of the     |                | 0.0016 µW | first_conversion | four blocks      |
| logic drivers during a     |                |           |                  | extracted        |
| conversion                 |                |           |                  |                  |
+----------------------------+----------------+-----------+------------------+------------------+
| Mean supply current of the | ≤ 0.2 µA       | 0.144 µA  | clockgen         | schematic        |
| clock generator            |                |           |                  |                  |
+----------------------------+----------------+-----------+------------------+------------------+

In the Netlist column, four blocks extracted means the core, the front end, the OTA and the comparator from their extracted layouts, with the clock generator from its schematic.

8. Layout and area
==================

The drawn blocks are each a leaf cell written by a klayout.db script of the project, which places the kit's SG13_dev PCells one at a time and draws every wire itself. ``make gds`` writes their GDS, and ``make layout-plot`` draws the pictures of this section. Each is simulated from its extraction (capacitance only) in every bench that holds it. The controller takes 3756 µm² of standard cells at 35 % utilization in the stock OpenROAD flow. The clock generator is not drawn yet and the blocks are not yet assembled, so the area of the whole IP is not given. The drawn blocks take 10302, 8510, 2491 and 266 µm² (core, front end, OTA and comparator).

8.1 PTAT core
-------------

The drawn PTAT core measures 164.8 µm by 62.5 µm, or 10302 µm², with no DRC error and a matched LVS in the sign-off of the core's own configuration of 2026-12-26 ("Wastherm PTAT core", Section 6.4).

8.2 Front end
-------------

The front end measures 129.1 µm by 65.9 µm, and signoff gives its area as 8510 µm². The kit's KLayout deck finds no error in it and signoff's LVS matches it to the schematic, in the sign-off of its own configuration (signoff/sc_frontend.toml) of 2026-12-26. The switches, the integrator reset and the vcm generator lie in a zone 31 µm wide at the west edge, and the capacitor array lies east of it.

.. image:: sc_frontend_layout.png
   :width: 100%

The 20 cap_cmim units of 4 µm by 4 µm lie on a 9 µm pitch in three rows of seven, inside a ring of 24 dummy units. The placement is given in the following table (rows from the north, A a unit of α·C_u, V the unit C_u on VBE, I a unit of C_int, D a dummy with both plates at vssa, the ring not shown). V sits at the centre, the centroid of the nine A units is exactly on it, and that of the ten I units lies within 0.1 pitch of it, for which one inner position is a dummy.

+---+---+---+---+---+---+---+
| I | I | D | A | A | A | I |
+---+---+---+---+---+---+---+
| I | A | A | V | A | I | I |
+---+---+---+---+---+---+---+
| I | A | I | A | A | I | I |
+---+---+---+---+---+---+---+

The Metal5 bottom plates face the switched side. Each unit has the same tab on its south side, with one via down to Metal4 lines that run under each row to the west. The TopMetal1 top plates are reached through one TopVia2 at each unit's centre and joined on TopMetal2 over their own units, the dummies or vssa. The α unit over which the topv line leaves is the exception and joins its east neighbour through TopMetal1. The gaps between the plates are filled with vssa Metal5. The summing node inn runs between vssa tracks on TopMetal2 and crosses to the switches between vssa Metal3 lines under a vssa plate, and no clock line runs beside or across it.

The switches of the α group and of the VBE unit are exact copies of each other in device, orientation, contacts and local wiring. Every gate has its own Metal4 line from a band of Metal3 clock lines fed from the south edge. The six slices of the vcm generator lie at the west edge, its decoupling capacitor over them, and vcm reaches the top-plate switches on a 0.6 µm Metal3 bus.

The charge-transfer bench (benches/charge_transfer.sp) steps every capacitor of the extracted front end alone at two amplitudes, with the summing node held by an ideal source, and takes α, C_int/C_u and C_u from the differences of the charges, so the switches' injection cancels. In the sign-off of the front end's configuration of 2026-12-26, α is 9.018 to 9.021 over the three corners against the 8.91 to 9.09 of its row. The model takes these three figures from the same bench at every corner and sample.

The ports lie on the block's edges as given in the following table (positions in µm from the lower left corner).

+-------------------------------------------+-------------------------+---------+
| Port                                      | Place                   | Layer   |
+===========================================+=========================+=========+
| vssa                                      | west, (0.5, 2.0)        | Metal3  |
+-------------------------------------------+-------------------------+---------+
| vbp                                       | west, (0.5, 9.2)        | Metal1  |
+-------------------------------------------+-------------------------+---------+
| vdda                                      | west, (0.5, 11.2)       | Metal1  |
+-------------------------------------------+-------------------------+---------+
| vbe, dvbe                                 | south, x 20.0 and 20.6  | Metal2  |
+-------------------------------------------+-------------------------+---------+
| s1d, s1d_b, s2d, s2d_b, s1, s2a, s2v, rs  | south, x 11.6 to 15.8   | Metal4  |
|                                           | in steps of 0.6         |         |
+-------------------------------------------+-------------------------+---------+
| vcm                                       | north, (16.6, 35.5)     | Metal3  |
+-------------------------------------------+-------------------------+---------+
| out                                       | north, (17.6, 35.5)     | Metal2  |
+-------------------------------------------+-------------------------+---------+
| inn                                       | north, (20.06, 35.5)    | Metal3  |
+-------------------------------------------+-------------------------+---------+

The couplings of the extraction that the benches simulate are given in the following table, from the netlist of that sign-off. A coupling from a switched bottom-plate net into a top-plate net adds a charge to every transfer, which the charge-transfer bench takes into α. Couplings between the top-plate nets carry almost no charge, because both ends stay near vcm.

+----------------------------------------------+-------------+
| Nets                                         | Coupling    |
+==============================================+=============+
| topa to botv, topa to out                    | 0.07, 0.18  |
|                                              | fF          |
+----------------------------------------------+-------------+
| topv to bota, inn to bota                    | 0.09, 0.17  |
|                                              | fF          |
+----------------------------------------------+-------------+
| topa to bota, topv to botv (beside the MIM)  | 3.36, 0.34  |
|                                              | fF          |
+----------------------------------------------+-------------+
| topa to topv, inn to topa                    | 6.83, 2.42  |
|                                              | fF          |
+----------------------------------------------+-------------+
| inn to each clock line                       | 0.015 fF at |
|                                              | most        |
+----------------------------------------------+-------------+
| topa to each clock line                      | 0.097 fF at |
|                                              | most        |
+----------------------------------------------+-------------+
| inn to vssa                                  | 40.3 fF     |
+----------------------------------------------+-------------+

8.3 OTA
-------

The OTA measures 59.5 µm by 41.7 µm, and signoff gives its area as 2491 µm². The kit's KLayout deck finds no error in it and signoff's LVS matches it to the schematic, in the sign-off of its own configuration (signoff/ota.toml) of 2026-12-26 on commit b41b493. A ptap1 ring at vssa surrounds the block, with a substrate rung across each band of NMOS rows, so no N+ active lies farther than 20 µm from a tie.

.. image:: ota_layout.png
   :width: 100%

The input pair lies at the south edge in an n-well of its own, tied to the common source. Each input device is split into two fingers of 4 µm by 2 µm in the order D A B B A D, all in the same orientation, where the dummies D have every terminal at the common source. The 10 µm by 10 µm compensation capacitor lies east of the pair, next to the out pin. Above them lie the folding row (the folding cascodes and the bias legs) and the sink row, with the PMOS row of loads, load cascodes and bias mirrors at the north edge in the vdda well. Every matched pair (the sinks, the NMOS and PMOS cascodes and the PMOS loads) is split into halves and placed A B B A in its row, beside its own bias leg. Each pair of rows is wired on a shared Metal3 channel, and the nets that leave a channel run on Metal4. The summing node inn takes the lowest track of the input channel, and its extracted couplings are 0.24 fF to out and 1.06 fF to inp.

The open-loop gain bench (benches/ota_gain.sp) runs the extracted OTA alone, biased by replicas of the core's mirror fed with the core's currents at each corner, with its DC loop closed through 1 MΩ and 1 F, so that out sits at inp = 0.49 V. The gain at 0.1 Hz in the sign-off above is given in the following table.

+--------------------------+-----------+-----------+-----------+
| Figure                   | tt        | ss_cold   | ff_hot    |
+==========================+===========+===========+===========+
| Open-loop gain (≥ 70 dB) | 77.3 dB   | 78.4 dB   | 74.8 dB   |
+--------------------------+-----------+-----------+-----------+
| Unity-gain frequency     | 1.93 MHz  | 1.63 MHz  | 2.28 MHz  |
+--------------------------+-----------+-----------+-----------+

The ports lie on the block's edges as given in the following table (positions in µm from the lower left corner).

+------------------+---------------------------+---------+
| Port             | Place                     | Layer   |
+==================+===========================+=========+
| inp, inn, out    | south, x 3.6, 4.4 and 5.4 | Metal4  |
+------------------+---------------------------+---------+
| vbp, vcp, ibias  | north, x 11.6, 12.4 and   | Metal4  |
|                  | 13.2                      |         |
+------------------+---------------------------+---------+
| vssa             | south ring, (29.77, 0.39) | Metal1  |
+------------------+---------------------------+---------+
| vdda             | north, (29.77, 39.16)     | Metal1  |
+------------------+---------------------------+---------+

8.4 Comparator
--------------

The comparator measures 22.95 µm by 11.6 µm, and signoff gives its area as 266 µm². The kit's KLayout deck finds no error in it and signoff's LVS matches it to the schematic, in the sign-off of its own configuration (signoff/comparator.toml) of 2026-12-26 on commit b41b493. It is drawn about a centre line, which runs west to east through the inputs, and the planted fault of that configuration, one input finger without its gate contact, fails LVS there.

.. image:: comparator_layout.png
   :width: 100%

The input pair is a cross-quad of 1 µm by 0.5 µm fingers in two rows, with a shorted dummy at each end of both rows, and the tail lies on the centre line. The cross-coupled pairs, the precharge devices and the latch buffers of either side are exact mirror images. Where latch_p crosses latch_n, drain_p crosses drain_n or inp crosses inn, each net passes under the other once, between shield lines at a supply, so the extracted couplings of the two halves agree within 0.01 fF. In the extraction 0.01 fF more on one latch node moves the trip point by about 0.15 mV. strobe_b reaches the tail and the precharge gates on two spines at the outer edges, so it loads both halves alike. The strobe inverter and the SR latch lie at the east end.

The decision time of the comparator bench (benches/comparator.sp) on the extracted comparator alone, at 1 mV, is 1.71, 4.34 and 1.03 ns at tt, ss_cold and ff_hot in the sign-off above, against 500 ns, and q follows the sign of the input at every corner.

The ports lie on the block's edges as given in the following table (positions in µm from the lower left corner).

+------------------+---------------------------+---------+
| Port             | Place                     | Layer   |
+==================+===========================+=========+
| inp, inn         | west, (0.1, 3.75) and     | Metal2  |
|                  | (0.1, 7.85)               |         |
+------------------+---------------------------+---------+
| qb, strobe, q    | east, y 4.65, 5.55 and    | Metal2  |
|                  | 6.95                      |         |
+------------------+---------------------------+---------+
| vdda             | rails at x 0.8 and 22.15  | Metal1  |
+------------------+---------------------------+---------+
| vssa             | rail at x 17.45           | Metal1  |
+------------------+---------------------------+---------+

9. Limitations
==============

The limitations of the present design and its verification are the following:

- The core runs its npn13G2 units below the VBE range of 0.65 to 0.96 V for which the kit states its card valid, by up to 183 mV, so β and the temperature behaviour of VBE are extrapolations of the card. No fix exists within the power limit, and no bench can cover it ("Wastherm PTAT core", Section 5.1, and "Wastherm design review record", finding R10).
- The trimmed reading is judged on the model, on a 0.25 °C grid from 0 to 85 °C, which can read the worst error low by up to 0.25 °C. The rest of a 1024-cycle conversion beyond the 128 transfers that the transistors run is the model's alone.
- With the core, front end, OTA and comparator extracted, the transistors do not follow the model's integrator state within the model_residue limit at ss_cold and at tt and 85 °C (Section 4.1). vcm is still settling at the end of phase 1 there, which the model does not hold, and the row stands in the open items with three recorded attempts (design failure note "vcm tail at the end of phase 1 on the extracted front end").
- Each mismatch sample of the trim bench is drawn in the bench's own runs with the sample's seed, so its core and offsets have the spread of the other mismatch benches but are not the same draws.
- The transistor conversion runs the first 128 cycles of a conversion, and a full 1024-cycle conversion runs in the model alone. One 128-cycle conversion with the four blocks extracted took 25 to 35 minutes of simulation in the sign-off run on commit 0ac0b49, eight at once on 8 cores beside a trim mismatch sweep on three, against the 8 minutes budgeted.
- The noise figures are an estimate at tt alone, without the wide-band noise of vcm.
- The OTA's and the comparator's own rows (Sections 8.3 and 8.4) run each block alone. The OTA is biased there by replicas of the core's mirror at the core's currents of each corner, taken from a transient of the extracted core alone.
- The charge-transfer bench that gives the model its capacitor figures holds the summing node with an ideal source and biases the vcm generator with a fixed 77 nA, its share of the core's current at tt.
- The model takes the current into the summing node and the OTA's gain at the corner's own temperature for every conversion of the trim bench. Both change little with temperature, but the trim bench does not follow them.
