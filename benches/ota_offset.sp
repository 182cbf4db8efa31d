Wastherm OTA: input offset in the integrator reset

* ==============================================================================
* ota_offset.sp  OTA offset with core bias, front end and comparator
* ==============================================================================

* Transient from all nodes at zero, so the self-biased core powers up as in
* the start-up bench and no operating point is needed
vdd supply 0 pwl(0 0 10u {vdd})
rsupply supply vdda 10
vhigh  high  0 {vdd}

* ------------------------------------------------------------------------------
* Core bias and front end
* ------------------------------------------------------------------------------

xcore vdda 0 vbe dvbe vbp vcp ibias ptat_core

xfront vdda 0 vbp vbe dvbe summing out vcm s1 s1d s1d_b s2a s2v s2d s2d_b rs
+ sc_frontend

* Phase 1 with the integrator reset closed, which puts the OTA in unity
* feedback through the reset switch
rs1    s1    high 10k
rs1d   s1d   high 10k
rs1db  s1d_b 0    10k
rs2a   s2a   0    10k
rs2v   s2v   0    10k
rs2d   s2d   0    10k
rs2db  s2d_b high 10k
rrs    rs    high 10k

* ------------------------------------------------------------------------------
* OTA and loads
* ------------------------------------------------------------------------------

xota vdda 0 vbp vcp ibias vcm summing out ota

* comparator idle between strobes, and wiring
xcmp vdda 0 out vcm 0 q qb comparator
xwire_out out     0 cap_cmim w=2.6u l=2.6u
xwire_sum summing 0 cap_cmim w=1.8u l=1.8u

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.save v(out) v(vcm) v(summing)
* steps above 0.1 us stall the solver where the core snaps on
.tran 0.1u 300u uic

* Output less vcm in unity feedback is the input offset, systematic and
* random, plus vcm over the open-loop gain (about 0.1 mV at 70 dB).
.meas tran out_v  avg v(out) from=280u to=300u
.meas tran vcm_v  avg v(vcm) from=280u to=300u
.meas tran offset_mv param='(out_v - vcm_v) * 1000'

.end
