==========================================
NMOS rows of the OTA out of reach of a tie
==========================================

1. Failure
==========

With only the ptap1 ring around the block, the project's LU.b check of the drawn OTA (wastherm.layout_rules on the GDS of ``make gds``) found 4 N+ areas farther than 20 µm from a substrate tie, in the middle of the folding and sink rows.

2. Cause
========

The block is about 60 µm wide, and the NMOS rows lie in its middle band, so their central devices were more than 20 µm from the ring on every side.

3. Fix
======

A ptap1 rung runs across the block just above the input pair's well, below the folding row, and another between the folding row and the sink row, both reaching the ring at its sides. The LU.b check then reports no violation, and the kit's DRC and the LVS still pass in the OTA's own configuration.
