=============================================
Top plates coupled to the next group's plates
=============================================

1. Failure
==========

The first front-end array was drawn on an 8 µm pitch, with 2.8 µm between the Metal5 bottom plates and a vssa Metal5 strip in every gap. Magic's extraction of the array alone (signoff extract, on a configuration holding just the 20 cap_cmim units of the front-end schematic) gave 0.22 fF from inn to bota and 0.20 fF from topa to out, against the 0.2 fF allowed between a top-plate net and a bottom-plate net of another group.

2. Cause
========

Ten C_int units border an alpha unit. The fringe from each TopMetal1 top plate reaches the Metal5 plate of the neighbouring unit across the gap, and the vssa strip between them takes only the part of that fringe that ends within its own width. The routing adds little, because every top-plate line runs over its own units, over dummies or over vssa.

3. Fix
======

The pitch is 9 µm, which leaves 3.8 µm between plates. The same extraction then gives 0.17 fF from inn to bota and 0.15 fF from topa to out, and the kit's DRC and the LVS of the array still pass.
