===========================================
Latch wiring offset of the drawn comparator
===========================================

1. Failure
==========

The first drawings of the comparator moved its trip point by +0.45 mV at tt against the schematic, in a scan deck of 21 extracted comparators at input steps of 0.1 mV. That is nearly the whole 0.5 mV of the decision bench's input, so the rising unit of the comparator bench came close to deciding the wrong way.

2. Cause
========

In Magic's extraction 0.01 fF more on one latch node moves the trip point by about 0.15 mV, because the latch regenerates from the small difference that the input pair builds up in the first nanoseconds. Magic also couples wires on one layer up to 8 µm apart, so a latch_p line that ran past a different neighbour from its latch_n twin, or crossed it on one side only, was already enough.

3. Fix
======

The two halves of the latch, the precharge devices and the buffers are drawn by one function and mirrored. Each pair that must cross (latch_p and latch_n, drain_p and drain_n, inp and inn) crosses once on the centre line, each net passing under the other once, between shield lines at a supply. strobe_b runs on two spines at the outer edges instead of along the centre line. The extracted couplings of each p net then match those of its n net within 0.01 fF, and the scan deck puts the trip point in the same 0.1 mV step as the schematic's at tt, ss_cold and ff_hot.
