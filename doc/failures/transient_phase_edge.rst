===============================================
Whole-circuit transient stalls at a phase edge
===============================================

1. Failure
==========

The first conversion runs of the whole circuit stopped with "Timestep too small" a few cycles after the supply ramp, always within about 200 ns of a clk edge and mostly where phase 2 starts, about 160 ns after the rising edge. ngspice blamed Qa of the core (xtop.xcore.xqa1) every time.

2. Cause
========

The stall is a solver failure, not a state of the circuit. Runs that separated the blocks (schematic, tt, 27 °C, up to 150 µs) showed the following.

- Qa is named even when the core that holds it is cut off from every other block, so the name is not the place of the failure. The VBIC model flags non-convergence whenever it limits a junction step, and the flag outlives the iteration that set it.
- Moving the clock generator or the core onto a supply of its own, dropping the comparator or the OTA, or driving the front end's vbe and dvbe from ideal sources leaves the stall in place.
- The clock generator without the front end's switches runs through, and so does the front end driven by ideal phase sources with 0.1, 1 or 20 ns edges. The stall needs the transistor clock generator driving the switch gates.
- Forcing small steps with a sharp unrelated pulse does not cause it, and neither Newton iterations (itl4 = 100), gmin, rshunt, pivoting, the KLU solver nor a looser charge tolerance removes it. Backward Euler (maxord = 1) only delays it.

A tighter charge tolerance does remove it in the cut-down circuit. At chgtol = 0.1 fC, 0.01 fC and 1 aC the front end with the clock generator and both cores ran through 300 µs, where the default of 10 fC stalls at 15 µs. The charges that the switches move at an edge are a few femtocoulombs, at or below the default tolerance, so its truncation-error control takes steps after which Newton's method cannot recover.

3. Fix
======

The conversion deck sets chgtol = 0.1 fC. In the whole circuit at tt this ran the full 1.58 ms at 0 and 85 °C and stalled once at 985 µs at 27 °C, so a stall reruns the conversion at 0.01 fC and then at 1 aC. The command prints solver_attempts with its figures, and a stall at the last tolerance fails the run. No device or timing of the design was changed for the solver.
