Wastherm front end: leakage into the summing node

* ==============================================================================
* summing_leak.sp  Leakage into the integrator's summing node
* ==============================================================================

* Transient from all nodes at zero, so the self-biased core powers up and no
* operating point is needed. An operating point of phase 1 failed at ss and
* 85 C, and ngspice's transient fallback left capacitor currents of pA.
vdd   supply 0 pwl(0 0 10u {vdd})
rsupply supply vdda 10
vhigh high 0 {vdd}

* ------------------------------------------------------------------------------
* Core bias, front end and OTA
* ------------------------------------------------------------------------------

xcore vdda 0 vbe dvbe vbp vcp ibias ptat_core

xfront vdda 0 vbp vbe dvbe summing out vcm s1 s1d s1d_b s2a s2v s2d s2d_b rs
+ sc_frontend

xota vdda 0 vbp vcp ibias vcm summing out ota

* The integrator's output closes the loop through vinject, so its current is
* all that flows into the summing node from the switches and the OTA's gate
vinject summing out 0

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* Phase 1 to 300 us, then the alpha*Cu transfer to 600 us and the Cu
* transfer to 900 us, each held until its currents have settled
vp1  p1  0 pwl(0 0 10u {vdd} 300u {vdd} 300.01u 0)
vp1b p1b 0 pwl(0 0 300u 0 300.01u {vdd})
vp2a p2a 0 pwl(0 0 300.05u 0 300.06u {vdd} 600u {vdd} 600.01u 0)
vp2v p2v 0 pwl(0 0 600.05u 0 600.06u {vdd})
vp2  p2  0 pwl(0 0 300.05u 0 300.06u {vdd})
vp2b p2b 0 pwl(0 0 10u {vdd} 300.05u {vdd} 300.06u 0)

rs1   s1    p1   10k
rs1d  s1d   p1   10k
rs1db s1d_b p1b  10k
rs2a  s2a   p2a  10k
rs2v  s2v   p2v  10k
rs2d  s2d   p2   10k
rs2db s2d_b p2b  10k
rrs   rs    0    10k

* Currents of pA through vinject need a tight current tolerance, and with it
* the core's snap-on stalls at 0 C unless the charge tolerance is tight too
.option abstol=1e-15 chgtol=1e-16

.control
save i(vinject) v(vbe)
+ @n.xfront.xs2an.nsg13_lv_nmos[ijs] @n.xfront.xs2an.nsg13_lv_nmos[ijd]
+ @n.xfront.xs2vn.nsg13_lv_nmos[ijs] @n.xfront.xs2vn.nsg13_lv_nmos[ijd]
+ @n.xfront.xrsn.nsg13_lv_nmos[ijd]
+ @n.xfront.xrsd.nsg13_lv_nmos[ijs] @n.xfront.xrsd.nsg13_lv_nmos[ijd]
+ @n.xfront.xs1an.nsg13_lv_nmos[ijd] @n.xfront.xh2vn.nsg13_lv_nmos[ijd]
+ @n.xfront.xs1vn.nsg13_lv_nmos[ijd] @n.xfront.xh2an.nsg13_lv_nmos[ijd]
* steps above 0.1 us stall the solver where the core snaps on
tran 0.1u 900u 0 0.1u uic

* Current into the summing node over the last 20 us of each state
let into = i(vinject) * 1e12
meas tran phase1_pa avg into from=280u to=300u
meas tran dvbe_pa   avg into from=580u to=600u
meas tran vbe_pa    avg into from=880u to=900u
meas tran vbe_v     find v(vbe) at=900u

* Junctions on the summing node and the top plate joined to it
let s2a_s = abs(@n.xfront.xs2an.nsg13_lv_nmos[ijs])
let s2a_d = abs(@n.xfront.xs2an.nsg13_lv_nmos[ijd])
let s2v_s = abs(@n.xfront.xs2vn.nsg13_lv_nmos[ijs])
let s2v_d = abs(@n.xfront.xs2vn.nsg13_lv_nmos[ijd])
let reset = abs(@n.xfront.xrsn.nsg13_lv_nmos[ijd])
+         + abs(@n.xfront.xrsd.nsg13_lv_nmos[ijs]) + abs(@n.xfront.xrsd.nsg13_lv_nmos[ijd])
let alpha_top = abs(@n.xfront.xs1an.nsg13_lv_nmos[ijd]) + abs(@n.xfront.xh2vn.nsg13_lv_nmos[ijd])
let unit_top = abs(@n.xfront.xs1vn.nsg13_lv_nmos[ijd]) + abs(@n.xfront.xh2an.nsg13_lv_nmos[ijd])
let junction1 = (s2a_s + s2v_s + reset) * 1e12
let junction2 = (s2a_s + s2a_d + s2v_s + reset + alpha_top) * 1e12
let junction3 = (s2v_s + s2v_d + s2a_s + reset + unit_top) * 1e12
meas tran phase1_junction_pa find junction1 at=300u
meas tran dvbe_junction_pa   find junction2 at=600u
meas tran vbe_junction_pa    find junction3 at=900u
let junction_pa = phase1_junction_pa
if dvbe_junction_pa > junction_pa
  let junction_pa = dvbe_junction_pa
end
if vbe_junction_pa > junction_pa
  let junction_pa = vbe_junction_pa
end
echo "junction_pa = $&junction_pa"
.endc

.end
