===============================================
Whole-circuit transient stalls at a phase edge
===============================================

1. Failure
==========

The first conversion runs of the whole circuit stopped with "Timestep too small", always within about 200 ns of a clk edge. ngspice blamed Qa of the core (xtop.xcore.xqa1) every time. Two failures were found, one after the other.

2. Stall where a phase starts
=============================

2.1 Cause
---------

At the default charge tolerance of 10 fC the run stalled a few cycles after the supply ramp, mostly where phase 2 starts, about 160 ns after the rising edge. Runs that separated the blocks (schematic, tt, 27 °C, up to 150 µs) showed the following.

- Qa is named even when the core that holds it is cut off from every other block, so the name is not the place of the failure. The VBIC model flags non-convergence whenever it limits a junction step, and the flag outlives the iteration that set it.
- Moving the clock generator or the core onto a supply of its own, dropping the comparator or the OTA, replacing the controller by sources, or driving the front end's vbe and dvbe from ideal sources leaves the stall in place.
- The clock generator without the front end's switches runs through, and so does the front end driven by ideal phase sources with 0.1, 1 or 20 ns edges. The stall needs the transistor clock generator driving the phase 2 switch gates.
- Neither Newton iterations (itl4 = 100), gmin, rshunt, pivoting, the KLU solver nor a looser charge tolerance removes it. Backward Euler (maxord = 1) only delays it.

A tighter charge tolerance does remove it. At chgtol = 0.1 fC, 0.01 fC and 1 aC the front end with the clock generator ran through 300 µs, where 10 fC stalls at 15 µs. The charges that the switches move at an edge are a few femtocoulombs, at or below the default tolerance.

2.2 Fix
-------

The conversion deck sets chgtol = 0.1 fC, and a stall reruns the conversion once at 0.01 fC. The command prints solver_attempts with its figures, and a stall in the second run fails it.

3. Stall at one clk edge
========================

3.1 Cause
---------

With 0.1 fC, the runs at tt and 27 °C still stopped at 985.000 µs, the first time point of one rising clk edge, with a last step of 1.25e-19 s, about one unit in the last place of the time. The same deck stopped at exactly that instant at ss_cold, with the tolerance at 0.01 fC or 1 aC, with reltol = 1e-3, abstol = 0.1 pA, minbreak up to 0.1 ns, a 50 ns step limit, a 2 pF supply decoupling capacitor, a 100 Ω clock source or the reset released 1 µs later. Moving the clock by 1 ns moved the stop to the start of another edge (495.001 µs). The stall follows the clock source's breakpoints, not the circuit. The last step of one unit in the last place suggests that the periodic source's breakpoint at that edge misses the simulator's time by rounding, which was not traced further in the simulator.

3.2 Fix
-------

The conversion deck lists every clk edge in a PWL source, with the same 5 ns edges through the same 200 Ω. With it, the run at tt and 27 °C went through the whole 1.58 ms (hand run of the conversion deck, schematic). No device or timing of the design was changed for the solver.
