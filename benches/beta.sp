Wastherm PTAT core: bipolar current gain at the operating point

* ==============================================================================
* beta.sp  Current gain of Qa, Qb and Q4 in the core
* ==============================================================================

* Supply ramp from zero. Steps above 0.1 us stall the solver where the
* loop snaps on.
vdd supply 0 pwl(0 0 10u {vdd})
rsupply supply vdda 10

* the default gmin of 1 pS across every junction would show in the base currents
.option gmin=1e-15

* OTA bias input stand-in on the diverted share
xmload ibias ibias vdda vdda sg13_lv_pmos w=2u l=4u
xdut vdda 0 vbe dvbe vbp vcp ibias ptat_core

.control
save @q.xdut.xqa1.qnpn13g2[ic]  @q.xdut.xqa1.qnpn13g2[ib]
+    @q.xdut.xqb.qnpn13g2[ic]   @q.xdut.xqb.qnpn13g2[ib]
+    @q.xdut.xq4r1.qnpn13g2[ic] @q.xdut.xq4r1.qnpn13g2[ib]
tran 0.1u 200u uic
let last = length(time) - 1

* unit gains at the settled point
let beta_a = @q.xdut.xqa1.qnpn13g2[ic][last] / @q.xdut.xqa1.qnpn13g2[ib][last]
let beta_b = @q.xdut.xqb.qnpn13g2[ic][last] / @q.xdut.xqb.qnpn13g2[ib][last]
let beta_4 = @q.xdut.xq4r1.qnpn13g2[ic][last] / @q.xdut.xq4r1.qnpn13g2[ib][last]

* theta is computed by wastherm.theta from these gains, after the run
echo "beta_a = $&beta_a"
echo "beta_b = $&beta_b"
echo "beta_4 = $&beta_4"
.endc

.end
