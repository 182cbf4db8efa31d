==========================================
Middle array columns out of reach of a tie
==========================================

1. Failure
==========

The bipolar array was widened from five to seven columns to hold eight Q4 units on a common centroid, with the substrate ties still at its two outer edges. The project's LU.b check of the layout found 14 N+ areas farther than 20 µm from a tie, the collector contacts of the middle three columns in every row (wastherm.layout_rules on the GDS of ``make gds``). The kit's KLayout deck passed the same GDS, because it does not measure LU.b.

2. Cause
========

The collector contact of an npn13G2 unit is N+ active in the substrate. In a row of seven units on a 7.2 µm pitch, the middle column lies about 25 µm from the nearest edge tie.

3. Fix
======

Two more ptap1 ties run the full height of the array, in the gaps between the dummy columns and the first and last active columns. Those two gaps are 1.2 µm wider than the others, and the array stays symmetric about its centre column, so the common centroids are kept. The LU.b check then reports no violation, and the kit's DRC and the LVS still pass (signoff extract and signoff run on the core's own configuration).
