==================
Wastherm PTAT core
==================

1. Design
=========

The core is a ΔVBE/R cell built from npn13G2 units, with split-collector base-current compensation drawn in a flat form. Qa (eight units) is diode-connected at node B with its emitters at node E1, and the rppd resistor R runs from E1 to ground. Qb (one unit) shares the base node B, has its emitter at ground and its collector at node CB. Qb therefore runs at eight times the current density of Qa, and V(E1) = VBE_b − VBE_a is close to (kT/q)·ln 8 whatever the value of R. The core delivers vbe = V(B) and dvbe = V(E1).

The split-collector principle is that of "Current Mirror Circuit with Accurate Mirror Gain for Low β Transistors" (Chen, Whiteside and Geiger), Section 3. The form given there stacks a helper VBE on the input transistor, which does not fit together with a PMOS cascode under 1.08 V at ss and 0 °C. Here the helper is Q4, an eight-unit transistor with its base at CB and its emitters at ground. Four of its collectors (the reference share) feed the PMOS mirror, and four (the diverted share, θ = 1/2) leave the core at ibias as the PTAT sink of the OTA's bias. The mirror returns equal currents into B and CB, so the loop holds IC_b at the value that makes the drop across R equal ΔVBE, about 200 nA at tt.

The ports are listed in the following table.

+-------+-----------+----------------------------------------------------------+
| Port  | Direction | Description                                              |
+=======+===========+==========================================================+
| vdda  | supply    | analog supply, 1.08 to 1.32 V                            |
+-------+-----------+----------------------------------------------------------+
| vssa  | supply    | analog ground, emitters of every npn13G2                 |
+-------+-----------+----------------------------------------------------------+
| vbe   | output    | node B, VBE of Qb                                        |
+-------+-----------+----------------------------------------------------------+
| dvbe  | output    | node E1, ΔVBE across R                                   |
+-------+-----------+----------------------------------------------------------+
| vbp   | output    | gate of the mirror, for PTAT copies in other blocks      |
+-------+-----------+----------------------------------------------------------+
| vcp   | output    | cascode gate bias, for cascoded copies in other blocks   |
+-------+-----------+----------------------------------------------------------+
| ibias | output    | diverted collectors of Q4, a PTAT sink of about I        |
+-------+-----------+----------------------------------------------------------+

1.1 Devices
-----------

The devices of the core are listed in the following table. Every bipolar device is an npn13G2 unit with Nx = 1. The schematic sets selft = 0, because self-heating at these currents is about a millikelvin and the self-heating node stalls the solver at zero current. The extracted netlist of the drawn core carries no selft, so its units run with the kit's self-heating network; the benches that run on it are set up for that (Section 6.4).

+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Device             | Instances         | Size                                   | Connection                                |
+====================+===================+========================================+===========================================+
| Qa                 | XQA1 to XQA8      | 8 units                                | collectors and bases at B, emitters at E1 |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Qb                 | XQB               | 1 unit                                 | collector CB, base B, emitter vssa        |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Q4 reference share | XQ4R1 to XQ4R4    | 4 units                                | collectors at vbp, bases at CB            |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Q4 diverted share  | XQ4D1 to XQ4D4    | 4 units                                | collectors at ibias, bases at CB          |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| R                  | XR1               | rppd, 0.5 µm by 130.5 µm, 3 bends,     | E1 to vssa                                |
|                    |                   | about 270 kΩ                           |                                           |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| C_CB               | XCCB              | cap_cmim, 51.5 µm by 51.5 µm, about    | CB to vssa, dominant pole of the loop     |
|                    |                   | 4 pF                                   |                                           |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Mirror             | XMPR1, XMPR2,     | sg13_lv_pmos, two halves of 0.5 µm by  | reference, output into B, output into CB  |
|                    | XMPA1, XMPA2,     | 1.08 µm in each branch                 |                                           |
|                    | XMPB1, XMPB2      |                                        |                                           |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Mirror cascodes    | XMCR1, XMCR2,     | sg13_lv_pmos, 0.5 µm by 1.08 µm each,  | gates at vcp                              |
|                    | XMCA1, XMCA2,     | one above each mirror half             |                                           |
|                    | XMCB1, XMCB2      |                                        |                                           |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Cascode bias       | XMDC              | sg13_lv_pmos, 0.15 µm by 6 µm, diode   | sets vcp one VSG below vdda               |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Cascode bias sink  | XNC1 to XNC8      | sg13_lv_nmos, 0.15 µm by 40 µm, gates  | long-channel current into XMDC            |
|                    |                   | at vdda, in series                     |                                           |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Current copy       | XMSS1, XMSS2,     | sg13_lv_pmos, halves of 0.5 µm by 1.08 | copy of the mirror current into sense     |
|                    | XMSC1, XMSC2      | µm, as in the mirror                   |                                           |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Sense sink         | XNS1 to XNS8      | sg13_lv_nmos, 0.15 µm by 40 µm, gates  | long NMOS sink well below I, from sense   |
|                    |                   | at vdda, in series                     |                                           |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+
| Injector           | XMSI              | sg13_lv_pmos, 0.15 µm by 8 µm          | vdda into CB, gate at sense               |
+--------------------+-------------------+----------------------------------------+-------------------------------------------+

The mirror ratio M = I_A / I_B and the reference gain b = I_B / I_ref are both 1, because all three mirror branches use the same devices. Each branch is two halves in parallel, so that the three branches can share one centroid (Section 6.2). Narrow devices carry more current for their width, so the halves are 1.08 µm long. At the core's current and a drain-source voltage of 0.15 V, two halves carry 1.6 % more than a 1 µm by 1 µm device at the same gate voltage at tt, 4.0 % less at ss_cold and 8.2 % more at ff_hot (hand runs of single devices, schematic). The bias copies in the OTA and the front end were sized against the 1 µm device, so their currents move the other way, by about 1.5 % and 7.6 % lower at tt and ff_hot and 4.2 % higher at ss_cold, assuming they scale as the 1 µm device does. The eight-unit choice for Q4 and its 4 : 4 split are set in Section 3.

1.2 Start-up
------------

At power-up no current flows in the mirror, so the sense sink holds sense low and the injector charges CB. Q4 then conducts, pulls vbp down and turns the mirror on. Once the copy of the mirror current exceeds the sense sink, sense rises towards vdda and the injector turns off. The start-up senses current rather than the voltage of B, because B dips on every VBE transfer of the integrator and its resting level moves by about 140 mV across the corners. Injecting into CB charges the node that turns Q4 on, so the start-up cannot release while Q4 is still off.

1.3 Compensation
----------------

C_CB sets the dominant pole of the core loop. The loop crosses over near ln 8·(1 − θ)·g_m4 / (2π·C_CB), where g_m4 is the transconductance of all eight Q4 units. The ΔVBE sampling capacitor on E1 adds a pole whose ratio to the crossover is (ln 8)²·C_E1/C_CB. With C_E1 of about 0.22 pF (α·C_u) and C_CB of about 4 pF this ratio is about 0.24, below 1/3 at every corner and temperature because it holds no process or bias term.

2. Split factor
===============

The split factor θ that makes IC_a / IC_b equal M follows from the base currents at nodes B and CB. The reference current is the reference share of Q4, I_ref = (1 − θ)·IC_4, where IC_4 is the collector current of all eight units. The mirror delivers I_B = b·I_ref into CB and I_A = M·I_B into B. Each device's base current is its collector current over its own β.

Node B carries the collectors of Qa and the bases of Qa and Qb, so

.. math::

   I_A = IC_a \left(1 + \frac{1}{\beta_a}\right) + \frac{IC_b}{\beta_b}

Node CB carries the collector of Qb and the bases of Q4, so

.. math::

   I_B = IC_b + \frac{IC_4}{\beta_4} = IC_b + \frac{I_B}{b\,(1-\theta)\,\beta_4}

Setting IC_a = M·IC_b in the first equation and using I_A = M·I_B gives

.. math::

   \frac{IC_b}{I_B} = \frac{M}{M + L}, \qquad L = \frac{M}{\beta_a} + \frac{1}{\beta_b}

The second equation gives IC_b / I_B = 1 − 1/(b·(1 − θ)·β_4). Equating the two yields the split that makes the ratio exact:

.. math::

   b\,(1-\theta) = \frac{M + \dfrac{M}{\beta_a} + \dfrac{1}{\beta_b}}{\beta_4\left(\dfrac{M}{\beta_a} + \dfrac{1}{\beta_b}\right)}

For equal β and M = b = 1 this reduces to θ = 1/2 − 1/β. A split of exactly 1/2 then leaves a ratio error of about 4/β², and θ = 0 leaves about 1/β. Near θ = 1/2 a split error δθ moves the ratio by about 4·δθ/β_4, so a split within 0.05 of the exact value costs at most about 0.05 % at the lowest β_4 of Section 3. The equation leaves out the Early effect and the mirror's own error, which the ratio bench includes.

3. Unit count and split
=======================

β falls at low current, so each β in the equation of Section 2 is taken at the device's own current density. Qa runs at I/8 per unit and Qb at I per unit. Q4 carries 2·I in eight units, or I/4 per unit, which lies between the two. At tt and ss_cold 1/β_4 lies close to the mean of 1/β_a and 1/β_b, so θ lies close to 1/2 although β itself changes by a factor of two across the corners. The collector of Qb sits at VBE of Q4, which holds it near the collector-emitter voltage of Qa and keeps the Early error small.

The gains at the operating point and the split from the equation of Section 2 are given in the following table. Each row comes from the beta bench on the extracted core of Section 6, at the corner's own supply and temperature, in the runs of ``signoff sim signoff/wastherm.toml ratio beta core_loop supply startup --corner CORNER``, run one corner at a time on 2026-12-26.

+---------+-------------+--------+--------+--------+---------+
| Corner  | Temperature | β_a    | β_b    | β_4    | θ       |
+=========+=============+========+========+========+=========+
| tt      | 27 °C       | 528.41 | 620.04 | 563.29 | 0.49176 |
+---------+-------------+--------+--------+--------+---------+
| ss_cold | 0 °C        | 367.56 | 425.51 | 388.22 | 0.48944 |
+---------+-------------+--------+--------+--------+---------+
| ff_hot  | 85 °C       | 710.97 | 849.84 | 834.15 | 0.53472 |
+---------+-------------+--------+--------+--------+---------+

The exact split lies between 0.489 and 0.535. Eight units allow steps of 1/8, and the nearest step is the 4 : 4 split of θ = 1/2, which lies within 0.035 of the exact value at every corner. Four units a share also let each share lie symmetric about both axes through Qb (Section 6.2). A share of three can have its centroid there, but it cannot be symmetric about both axes, because the centre unit is Qb. At ff_hot and 85 °C β_4 comes close to β_b, which moves θ up and leaves the least margin to the 0.55 bound of the core_split row.

4. Performance
==============

Every figure in this section comes from the extracted core (the layout of Section 6, capacitance only), in the runs of ``signoff sim signoff/wastherm.toml ratio beta core_loop supply startup --corner CORNER``, run one corner at a time on 2026-12-26, which hold the ratio, supply, start-up, split and loop rows of the sensor's configuration on it.

4.1 Collector-current ratio
---------------------------

The ratio error against M = 1, with θ = 1/2 and with a copy of the core at θ = 0, is given in the following table. Each corner comes from the ratio bench of those runs, at 0, 27 and 85 °C and the corner's own supply. The base-emitter voltages of the same runs are used in Section 5.

+---------+-------------+-----------------+---------------------+-------------+
| Corner  | Temperature | Error, θ = 1/2  | Error, θ = 0        | Improvement |
+=========+=============+=================+=====================+=============+
| tt      | 0 °C        | 0.0011 %        | 0.140 %             | 131.2       |
+---------+-------------+-----------------+---------------------+-------------+
| tt      | 27 °C       | 0.0015 %        | 0.168 %             | 115.4       |
+---------+-------------+-----------------+---------------------+-------------+
| tt      | 85 °C       | 0.0098 %        | 0.234 %             | 24.0        |
+---------+-------------+-----------------+---------------------+-------------+
| ss_cold | 0 °C        | 0.0035 %        | 0.244 %             | 69.2        |
+---------+-------------+-----------------+---------------------+-------------+
| ss_cold | 27 °C       | 0.0048 %        | 0.293 %             | 61.0        |
+---------+-------------+-----------------+---------------------+-------------+
| ss_cold | 85 °C       | 0.0058 %        | 0.401 %             | 68.7        |
+---------+-------------+-----------------+---------------------+-------------+
| ff_hot  | 0 °C        | 0.0038 %        | 0.081 %             | 21.2        |
+---------+-------------+-----------------+---------------------+-------------+
| ff_hot  | 27 °C       | 0.0070 %        | 0.099 %             | 14.2        |
+---------+-------------+-----------------+---------------------+-------------+
| ff_hot  | 85 °C       | 0.0337 %        | 0.156 %             | 4.6         |
+---------+-------------+-----------------+---------------------+-------------+

The worst compensated error is 0.034 %, at ff_hot and 85 °C, against the 1 % of the ratio_accuracy row. The ratio_improvement row is judged at tt and 27 °C only, where the improvement is 115.4. The improvement is smallest at ff_hot and 85 °C, where the exact split is furthest from 1/2. At 1.08 V and 0 °C (the ratio_low_supply_cold row) the compensated error is 0.0021 % at tt, 0.0035 % at ss_cold and 0.0091 % at ff_hot.

4.2 Start-up, supply and loop stability
---------------------------------------

The start-up, supply and loop figures are given in the following table. Each figure comes from the bench named in the column heading, in the same runs, at the corner's own temperature. The startup bench ramps the supply to the corner's own value in 10 µs and reports the time at which the collector current of Qb stays within 1 % of its final value. The supply bench steps its own supply through 1.08, 1.2 and 1.32 V at every corner. The core_loop bench breaks the loop at the mirror gate, with the ΔVBE sampling capacitor on E1 in phase 1 and the VBE capacitor on B in phase 2, and loads vbp and vcp with the OTA's bias devices.

+---------+-------------+-----------+----------------------+----------------------+------------------------+------------------------+
| Corner  | Temperature | startup,  | supply, ΔVBE at      | supply, ΔVBE shift   | core_loop, phase 1     | core_loop, phase 2     |
|         |             | settling  | 1.2 V                | 1.08 to 1.32 V       | crossover, margin      | crossover, margin      |
+=========+=============+===========+======================+======================+========================+========================+
| tt      | 27 °C       | 15.9 µs   | 55.039 mV            | 0.0018 %             | 559 kHz, 60.7°         | 575 kHz, 68.0°         |
+---------+-------------+-----------+----------------------+----------------------+------------------------+------------------------+
| ss_cold | 0 °C        | 18.9 µs   | 49.862 mV            | 0.0015 %             | 467 kHz, 61.9°         | 480 kHz, 69.4°         |
+---------+-------------+-----------+----------------------+----------------------+------------------------+------------------------+
| ff_hot  | 85 °C       | 15.6 µs   | 66.323 mV            | 0.0048 %             | 682 kHz, 58.5°         | 699 kHz, 65.8°         |
+---------+-------------+-----------+----------------------+----------------------+------------------------+------------------------+

The rows are met with margin at every corner: power_up (at most 200 µs), supply_shift (at most 0.1 %) and core_stability (at least 45° in both phases). Phase 1 has the lower margin, because the sampling capacitor on E1 adds the second pole of Section 1.3. The eight Q4 units and the longer wiring of the wider array and mirror row add capacitance at CB and at the mirror gate, which lowers the phase-1 margin by about 5° against the earlier layout with six Q4 units (63.8 to 66.2° in the CI sign-off run of 2026-12-25).

5. Limitations
==============

5.1 Bipolar card range
----------------------

The npn13G2 card of the SG13G2 PDK states its validity for VBE from 0.65 to 0.96 V (header of the npn13G2 model card, "Valid range for model"). At about 200 nA a unit, the core runs below that range. The base-emitter voltages of Qb and of one Qa unit are given in the following table, from the same ratio runs as Section 4.1 (extracted core).

+---------+-------------+------------+-------------+
| Corner  | Temperature | VBE of Qb  | VBE of Qa   |
+=========+=============+============+=============+
| tt      | 0 °C        | 662.8 mV   | 613.0 mV    |
+---------+-------------+------------+-------------+
| tt      | 27 °C       | 623.6 mV   | 568.6 mV    |
+---------+-------------+------------+-------------+
| tt      | 85 °C       | 537.1 mV   | 470.8 mV    |
+---------+-------------+------------+-------------+
| ss_cold | 0 °C        | 667.7 mV   | 617.9 mV    |
+---------+-------------+------------+-------------+
| ss_cold | 27 °C       | 629.0 mV   | 574.0 mV    |
+---------+-------------+------------+-------------+
| ss_cold | 85 °C       | 543.6 mV   | 477.3 mV    |
+---------+-------------+------------+-------------+
| ff_hot  | 0 °C        | 659.8 mV   | 610.0 mV    |
+---------+-------------+------------+-------------+
| ff_hot  | 27 °C       | 620.3 mV   | 565.2 mV    |
+---------+-------------+------------+-------------+
| ff_hot  | 85 °C       | 533.1 mV   | 466.8 mV    |
+---------+-------------+------------+-------------+

Only Qb at 0 °C lies inside the stated range. Every other operating point lies up to 183 mV below it, so β and the temperature behaviour of VBE in this design are extrapolations of the card. Raising VBE of Qb at ff_hot and 85 °C from 533 mV to 650 mV takes about 1.6 decades of current, or roughly 45 times the present 0.27 µA in each branch. That exceeds the 6 µW power limit of the specification many times over, so there is no fix within the power limit. No bench can cover this limitation, because the kit gives no card for the region and every bench of the project uses the same card.

5.2 Split over temperature
--------------------------

The beta bench runs only at each corner's own temperature, so θ at ff_hot and 0 °C or at tt and 85 °C is not tabulated. The ratio bench covers those points through the ratio error itself.

6. Layout
=========

The core is drawn as one leaf cell by a klayout.db script of the project, which places the kit's SG13_dev PCells one at a time and draws every wire itself. ``make gds`` writes the GDS from that script, and ``make layout-plot`` draws the picture below from the GDS. The cell measures 164.8 µm by 62.5 µm.

.. image:: ptat_core_layout.png
   :width: 100%

6.1 Floorplan
-------------

The bipolar array takes the left part of the cell. A column of vertical Metal4 spines, one for each net that leaves a block, runs beside it, and the MOS devices sit to its right. The two 0.15 µm by 40 µm NMOS stacks of the cascode bias and the sense sink lie one above the other, each a serpentine of eight rows with a gate contact in the middle of every row. The PMOS rows, the cascode bias diode and the injector share one NWell above them. C_CB is a single 51.5 µm cap_cmim at the right edge, with its TopMetal1 plate reached from the cb spine on TopMetal1 and its Metal5 plate tied to vssa. R1 lies on its side under the array, the spines and the MOS devices, with its four legs side by side and both ends at the left.

Within each block the wires follow one direction for each level. In the array, Metal2 risers take every terminal to Metal3 tracks that run along each row to the spines, one track for each net above or below a row, and in the MOS region Metal5 lines carry each net to its spine. Every port is labelled on its Metal4 spine (text on 50/25).

6.2 Matching
------------

The bipolar units are placed on a 7.2 µm by 8.0 µm pitch in seven rows of seven, as the following table shows (R and D are the reference and diverted units of Q4, A a unit of Qa, B the unit Qb, and a dash a dummy with every terminal at vssa). The gaps between columns 1 and 2 and between columns 6 and 7 are 1.2 µm wider, because a substrate tie runs in each of them (Section 6.3).

+-----+---+---+---+---+---+---+---+
| Row | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
+=====+===+===+===+===+===+===+===+
| 7   | – | – | – | – | – | – | – |
+-----+---+---+---+---+---+---+---+
| 6   | – | – | D | R | D | – | – |
+-----+---+---+---+---+---+---+---+
| 5   | – | – | A | A | A | – | – |
+-----+---+---+---+---+---+---+---+
| 4   | – | R | A | B | A | R | – |
+-----+---+---+---+---+---+---+---+
| 3   | – | – | A | A | A | – | – |
+-----+---+---+---+---+---+---+---+
| 2   | – | – | D | R | D | – | – |
+-----+---+---+---+---+---+---+---+
| 1   | – | – | – | – | – | – | – |
+-----+---+---+---+---+---+---+---+

Qb sits at the centre of Qa's eight units, so both share one centroid. The four reference units of Q4 lie on the two axes through that centre, two above and below it and two beside it, and the four diverted units lie on the diagonals of rows 2 and 6. Each share is therefore symmetric about both axes, and all four devices have their centroid on the centre unit, so a linear gradient of β or IS in any direction leaves θ and the ratio unchanged. Thirty-two dummies fill the outer ring and the places beside rows 2, 3, 5 and 6.

The mirror row holds ten devices of 0.5 µm by 1.08 µm on a 2.6 µm pitch, in the order dummy, S, A, B, R, R, B, A, S, dummy. R is a half of the reference, A and B halves of the outputs into B and CB, and S halves of the start-up's current copy. Every branch is mirrored about the middle of the row, so the reference and both outputs share one centroid. The cascode row repeats this order directly below, so each cascode is joined to its mirror half by a short Metal1 link. The dummies have every terminal at vdda, and LVS drops them as shorted devices.

6.3 Ties and own rule checks
----------------------------

Substrate ties (ptap1) run beside the bipolar array, through it in the two wider column gaps, and below, between and above the NMOS stacks, and three ntap1 (1 µm wide, for NBL.a) tie the PMOS well to vdda under the supply bus. Two rules of "SG13G2 Layout Rules" that the kit's KLayout deck does not cover are measured on the GDS by the project's own check, which runs as a command bench of the core's configuration. The rules and their limits are given in the following table.

+------------------+-------------------------------------------------------------+
| Rule             | Limit                                                       |
+==================+=============================================================+
| LU.b             | every part of an N+ active area outside an NWell lies       |
|                  | within 20 µm of a contacted substrate tie                   |
+------------------+-------------------------------------------------------------+
| Metal1           | 0.22 µm beside a line wider than 0.3 µm, over a parallel    |
|                  | run above 1 µm                                              |
+------------------+-------------------------------------------------------------+
| Metal2 to Metal5 | 0.24 µm beside a line wider than 0.39 µm, over a parallel   |
|                  | run above 1 µm                                              |
+------------------+-------------------------------------------------------------+
| Metal1 to Metal5 | 0.6 µm where both the width and the run exceed 10 µm        |
+------------------+-------------------------------------------------------------+
| TopMetal2        | 5 µm beside a line wider than 5 µm, over a run above 50 µm  |
+------------------+-------------------------------------------------------------+

N+ active is taken as active with nSD or without pSD, since SG13G2 implants n+ wherever pSD is absent. A tie is contacted p+ active outside any NWell and outside the TRANS marker of a bipolar device. The distance is measured to a tie grown by 20 µm with cut corners, so a point near a diagonal is judged slightly on the safe side.

6.4 Sign-off results
--------------------

The results of ``signoff run signoff/ptat_core.toml`` on the core's own configuration, run on 2026-12-26 and ending SIGNOFF PASS, are given in the following table (extracted layout, capacitance only).

+----------------------------+---------------------------+------------------------------------------+
| Item                       | Result                    | Note                                     |
+============================+===========================+==========================================+
| DRC (kit KLayout deck)     | 0 errors                  | density and antenna rules not run        |
+----------------------------+---------------------------+------------------------------------------+
| LVS (Magic and netgen)     | match                     | dummies dropped as shorted devices       |
+----------------------------+---------------------------+------------------------------------------+
| Area                       | 10302 µm²                 |                                          |
+----------------------------+---------------------------+------------------------------------------+
| Wiring capacitance         | 336.9 fF                  | sum over all nets                        |
+----------------------------+---------------------------+------------------------------------------+
| LU.b violations            | 0                         | own check                                |
+----------------------------+---------------------------+------------------------------------------+
| Wide-metal violations      | 0                         | own check                                |
+----------------------------+---------------------------+------------------------------------------+
| dvbe shift, 1.08 to 1.32 V | 0.0018 %, 0.0015 %,       | tt, ss_cold, ff_hot                      |
|                            | 0.0048 %                  |                                          |
+----------------------------+---------------------------+------------------------------------------+

Most of the wiring capacitance is on vssa (216 fF), vdda (96 fF), vbe (74 fF), cb (61 fF), vbp (50 fF) and dvbe (49 fF), counting each capacitor on both of its nets. Magic reports the body of R1 as a net of its own, with 44 fF mostly to vssa, and the simulation ties it to ground through 1 PΩ. The cb net carries a label on its spine although it is no port, so that an extraction that does not match the schematic still names cb and Qb for the benches' probes.

The sensor's configuration simulates the extracted core in every bench that holds the core, the whole-circuit conversion among them. The extracted netlist numbers its devices afresh and gives the npn13G2 units no selft = 0, so the benches that probe single devices (ratio, beta and the start-up injector) find them by their nets through ``wastherm.probes``, core_loop starts from the state of a power-up transient, and the ratio run takes steps of at most 20 ns (design failure note "Core benches give no value on the extracted core"). The figures of Section 4 and the rows ratio_accuracy, ratio_improvement, supply_shift, power_up, core_split and core_stability come from these runs on the extracted core.
