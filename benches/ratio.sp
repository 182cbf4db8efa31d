Wastherm PTAT core: collector-current ratio against the mirror ratio

* ==============================================================================
* ratio.sp  Compensated and uncompensated collector-current ratio
* ==============================================================================

* Both cores start from a supply ramp. The solver finds no operating point
* for two self-biased cores side by side. Steps above 20 ns stall it where
* the loop snaps on, at 0 C as soon as the extracted units run with their
* self-heating.
vdd supply 0 pwl(0 0 10u {vdd})
rsupply supply vdda 10

* The default gmin of 1 pS across every junction moves the ratio by about
* 0.005 %, a third of the figure, so it is lowered here.
.option gmin=1e-15

* At the default charge tolerance the start-up of the two cores stalls the
* solver in Qa at ff, 1.08 V and 0 C. At 0.1 fC it runs through, and the
* figures at tt, ss_cold and ff_hot are unchanged.
.option chgtol=1e-16

* ------------------------------------------------------------------------------
* Compensated core
* ------------------------------------------------------------------------------

* OTA bias input stand-in on the diverted share
xmload ibias ibias vdda vdda sg13_lv_pmos w=2u l=4u
xdut vdda 0 vbe dvbe vbp vcp ibias ptat_core

* ------------------------------------------------------------------------------
* Copy with theta = 0
* ------------------------------------------------------------------------------

* ibias on the reference node returns all eight Q4 collectors to the mirror
xplain vdda 0 vbe0 dvbe0 vbp0 vcp0 vbp0 ptat_core

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
save @q.xdut.xqa1.qnpn13g2[ic] @q.xdut.xqa2.qnpn13g2[ic] @q.xdut.xqa3.qnpn13g2[ic]
+    @q.xdut.xqa4.qnpn13g2[ic] @q.xdut.xqa5.qnpn13g2[ic] @q.xdut.xqa6.qnpn13g2[ic]
+    @q.xdut.xqa7.qnpn13g2[ic] @q.xdut.xqa8.qnpn13g2[ic] @q.xdut.xqb.qnpn13g2[ic]
+    @q.xplain.xqa1.qnpn13g2[ic] @q.xplain.xqa2.qnpn13g2[ic] @q.xplain.xqa3.qnpn13g2[ic]
+    @q.xplain.xqa4.qnpn13g2[ic] @q.xplain.xqa5.qnpn13g2[ic] @q.xplain.xqa6.qnpn13g2[ic]
+    @q.xplain.xqa7.qnpn13g2[ic] @q.xplain.xqa8.qnpn13g2[ic] @q.xplain.xqb.qnpn13g2[ic]
+    vbe dvbe
tran 20n 300u uic
let last = length(time) - 1

* collector sums of Qa
let ia = @q.xdut.xqa1.qnpn13g2[ic] + @q.xdut.xqa2.qnpn13g2[ic] + @q.xdut.xqa3.qnpn13g2[ic]
+      + @q.xdut.xqa4.qnpn13g2[ic] + @q.xdut.xqa5.qnpn13g2[ic] + @q.xdut.xqa6.qnpn13g2[ic]
+      + @q.xdut.xqa7.qnpn13g2[ic] + @q.xdut.xqa8.qnpn13g2[ic]
let ia0 = @q.xplain.xqa1.qnpn13g2[ic] + @q.xplain.xqa2.qnpn13g2[ic] + @q.xplain.xqa3.qnpn13g2[ic]
+       + @q.xplain.xqa4.qnpn13g2[ic] + @q.xplain.xqa5.qnpn13g2[ic] + @q.xplain.xqa6.qnpn13g2[ic]
+       + @q.xplain.xqa7.qnpn13g2[ic] + @q.xplain.xqa8.qnpn13g2[ic]
let ib = @q.xdut.xqb.qnpn13g2[ic]
let ib0 = @q.xplain.xqb.qnpn13g2[ic]

* The error and improvement are computed by wastherm.ratio from these
* currents, after the run.
let ic_a = ia[last]
let ic_b = ib[last]
let ic_a_theta0 = ia0[last]
let ic_b_theta0 = ib0[last]
echo "ic_a = $&ic_a"
echo "ic_b = $&ic_b"
echo "ic_a_theta0 = $&ic_a_theta0"
echo "ic_b_theta0 = $&ic_b_theta0"

* base-emitter voltages of Qb and of one Qa unit
let vbe_b_mv = 1000 * v(vbe)[last]
let vbe_a_mv = 1000 * (v(vbe)[last] - v(dvbe)[last])
echo "vbe_b_mv = $&vbe_b_mv"
echo "vbe_a_mv = $&vbe_a_mv"
.endc

.end
