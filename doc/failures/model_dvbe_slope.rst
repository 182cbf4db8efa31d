==============================================
Model's ΔVBE without the core's slope
==============================================

1. Failure
==========

The model's ΔVBE was 0.39 mV high at 0 °C and 0.43 mV low at 85 °C against the core sweep of the convert bench at tt.

2. Cause
========

The model wrote ΔVBE as (kT/q)·ln(8r) with one r. The npn13G2 model has an emission coefficient of 1.018 with a temperature coefficient of 1.5·10⁻⁴ per kelvin and a reverse Early voltage of 5.3 V, so the pair's ΔVBE/(kT/q) rises by 1.4 % from 0 to 85 °C.

3. Fix
======

The core fit gives ΔVBE(T) = (kT/q)·ln(8r)·(1 + tn·(T − Tr)), with ln(8r) and tn from one linear least-squares solve over the swept points, and the model takes tn. At tt the fit gives tn of about 1.7·10⁻⁴ per kelvin and follows the swept ΔVBE within a few µV.
