Wastherm front end: charge that each capacitor transfers into the summing node

* ==============================================================================
* charge_transfer.sp  Sampling and integrating capacitance by charge transfer
* ==============================================================================

* The summing node is held near vcm by an ideal source, and the charge that
* it takes in each phase 2 is integrated. Every capacitor is stepped at two
* amplitudes and its capacitance taken from the difference, so the switches'
* charge injection and any fixed offset of inn from vcm cancel.
.param dvbe_low  = 40m
.param dvbe_high = 70m
.param vbe_low   = 0.58
.param vbe_high  = 0.68
.param vcm       = 0.49
.param out_low   = 0.40
.param out_high  = 0.55
.param copy      = 77n
.csparam dvbe_low = {dvbe_low}
.csparam dvbe_high = {dvbe_high}
.csparam vbe_low = {vbe_low}
.csparam vbe_high = {vbe_high}
.csparam out_low = {out_low}
.csparam out_high = {out_high}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdda  vdda 0 {vdd}

* one PMOS like a slice of the vcm generator's source, at its current from
* the core at tt
Ibias vbp  0 {copy}
XMB   vbp  vbp vdda vdda sg13_lv_pmos w=0.32u l=1u ng=1

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

xfront vdda 0 vbp vbe dvbe inn out vcm s1 s1d s1d_b s2a s2v s2d s2d_b rs
+ sc_frontend

* vcm of the front end, 0.47 to 0.50 V over tt, ss_cold and ff_hot
Vinn  inn  0 {vcm}

* The charge through Vinn is integrated on an ideal 1 pF by the solver
* itself, which conserves charge across the switch edges, where integrating
* the current from its time points afterwards did not.
Fcharge charge 0 Vinn 1
Ccharge charge 0 1p
Rcharge charge 0 1T

* ------------------------------------------------------------------------------
* Sampled voltages
* ------------------------------------------------------------------------------

* Cycles of 10 us, each voltage stepped while its bottom-plate switch is
* open: three alpha*Cu transfers (dVBE low, dVBE high, then VBE high), three
* Cu transfers (VBE low, VBE high, then dVBE low), and the out steps of C_int
* with the top plate of each group joined to the summing node in turn.
Vdvbe dvbe 0 pwl(0 {dvbe_low} 7u {dvbe_low} 7.1u {dvbe_high} 47u {dvbe_high} 47.1u {dvbe_low})
Vvbe  vbe  0 pwl(0 {vbe_low} 22u {vbe_low} 22.1u {vbe_high} 32u {vbe_high} 32.1u {vbe_low}
+                42u {vbe_low} 42.1u {vbe_high})
Vout  out  0 pwl(0 {out_low} 65u {out_low} 65.1u {out_high} 75u {out_high} 75.1u {out_low})

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* Phase 1 from 0.2 to 5 us of each cycle, phase 2 from 5.1 to 9.9 us. The
* top-plate switch opens 10 ns before the bottom-plate switches, as in the
* clock generator. Edges of 2 ns. From 60 us the switches stay as in a phase
* 2, the alpha*Cu transfer's to 70 us and the Cu transfer's after it.
Vs1   s1    0 pwl(0 {vdd} 4.99u {vdd} 4.992u 0 10.2u 0 10.202u {vdd} 14.99u {vdd} 14.992u 0
+                 20.2u 0 20.202u {vdd} 24.99u {vdd} 24.992u 0 30.2u 0 30.202u {vdd} 34.99u {vdd} 34.992u 0
+                 40.2u 0 40.202u {vdd} 44.99u {vdd} 44.992u 0 50.2u 0 50.202u {vdd} 54.99u {vdd} 54.992u 0)
Vs1d  s1d   0 pwl(0 {vdd} 5u {vdd} 5.002u 0 10.2u 0 10.202u {vdd} 15u {vdd} 15.002u 0
+                 20.2u 0 20.202u {vdd} 25u {vdd} 25.002u 0 30.2u 0 30.202u {vdd} 35u {vdd} 35.002u 0
+                 40.2u 0 40.202u {vdd} 45u {vdd} 45.002u 0 50.2u 0 50.202u {vdd} 55u {vdd} 55.002u 0)
Vs1db s1d_b 0 pwl(0 0 5u 0 5.002u {vdd} 10.2u {vdd} 10.202u 0 15u 0 15.002u {vdd}
+                 20.2u {vdd} 20.202u 0 25u 0 25.002u {vdd} 30.2u {vdd} 30.202u 0 35u 0 35.002u {vdd}
+                 40.2u {vdd} 40.202u 0 45u 0 45.002u {vdd} 50.2u {vdd} 50.202u 0 55u 0 55.002u {vdd})
Vs2d  s2d   0 pwl(0 0 5.1u 0 5.102u {vdd} 9.9u {vdd} 9.902u 0 15.1u 0 15.102u {vdd} 19.9u {vdd} 19.902u 0
+                 25.1u 0 25.102u {vdd} 29.9u {vdd} 29.902u 0 35.1u 0 35.102u {vdd} 39.9u {vdd} 39.902u 0
+                 45.1u 0 45.102u {vdd} 49.9u {vdd} 49.902u 0 55.1u 0 55.102u {vdd})
Vs2db s2d_b 0 pwl(0 {vdd} 5.1u {vdd} 5.102u 0 9.9u 0 9.902u {vdd} 15.1u {vdd} 15.102u 0 19.9u 0 19.902u {vdd}
+                 25.1u {vdd} 25.102u 0 29.9u 0 29.902u {vdd} 35.1u {vdd} 35.102u 0 39.9u 0 39.902u {vdd}
+                 45.1u {vdd} 45.102u 0 49.9u 0 49.902u {vdd} 55.1u {vdd} 55.102u 0)
Vs2a  s2a   0 pwl(0 0 5.1u 0 5.102u {vdd} 9.9u {vdd} 9.902u 0 15.1u 0 15.102u {vdd} 19.9u {vdd} 19.902u 0
+                 25.1u 0 25.102u {vdd} 29.9u {vdd} 29.902u 0 60.1u 0 60.102u {vdd} 69.9u {vdd} 69.902u 0)
Vs2v  s2v   0 pwl(0 0 35.1u 0 35.102u {vdd} 39.9u {vdd} 39.902u 0 45.1u 0 45.102u {vdd} 49.9u {vdd} 49.902u 0
+                 55.1u 0 55.102u {vdd} 59.9u {vdd} 59.902u 0 70u 0 70.002u {vdd})
Vrs   rs    0 0

* Charges of a few fC are integrated, so the current and charge tolerances
* are tight
.option abstol=1e-15 chgtol=1e-16

.control
save v(charge)
tran 2n 80u 0 20n

* Charge into the summing node over each phase 2, and over the out steps, in fC
let q = v(charge) * 1e3
meas tran q_a1 find q at=5u
meas tran q_a2 find q at=9.85u
meas tran q_b1 find q at=15u
meas tran q_b2 find q at=19.85u
meas tran q_c1 find q at=25u
meas tran q_c2 find q at=29.85u
meas tran q_d1 find q at=35u
meas tran q_d2 find q at=39.85u
meas tran q_e1 find q at=45u
meas tran q_e2 find q at=49.85u
meas tran q_f1 find q at=55u
meas tran q_f2 find q at=59.85u
meas tran q_g1 find q at=64.9u
meas tran q_g2 find q at=69.85u
meas tran q_h1 find q at=74.9u
meas tran q_h2 find q at=79.85u

* Capacitances in units of C_u from the differences of the two amplitudes.
* The alpha*Cu and Cu transfers take charge of opposite signs, and each cross
* term is given the sign that it adds to its own transfer.
let cu = (q_d2 - q_d1 - q_e2 + q_e1) / (vbe_high - vbe_low)
let alpha = (q_b2 - q_b1 - q_a2 + q_a1) / (dvbe_high - dvbe_low) / cu
let cross_vbe = (q_c2 - q_c1 - q_b2 + q_b1) / (vbe_high - vbe_low) / cu
let cross_dvbe = (q_f2 - q_f1 - q_e2 + q_e1) / (dvbe_low - dvbe_high) / cu
let cint_dvbe_ratio = abs(q_g2 - q_g1) / (out_high - out_low) / cu
let cint_ratio = abs(q_h2 - q_h1) / (out_high - out_low) / cu
echo "alpha = $&alpha"
echo "cint_ratio = $&cint_ratio"
echo "cint_dvbe_ratio = $&cint_dvbe_ratio"
echo "cross_vbe = $&cross_vbe"
echo "cross_dvbe = $&cross_dvbe"
echo "cu_ff = $&cu"
.endc

.end
