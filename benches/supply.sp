Wastherm PTAT core: delta VBE across the supply range

* ==============================================================================
* supply.sp  Supply sensitivity of the core's delta VBE
* ==============================================================================

* The supply starts from zero and then steps through 1.08, 1.2 and 1.32 V,
* 90 us at each level. Steps above 0.1 us stall the solver where the loop
* snaps on.
vdd supply 0 pwl(0 0 10u 1.08 100u 1.08 110u 1.2 200u 1.2 210u 1.32 300u 1.32)
rsupply supply vdda 10

* the default gmin of 1 pS across every junction is a large share of the figure
.option gmin=1e-15

* OTA bias input stand-in on the diverted share
xmload ibias ibias vdda vdda sg13_lv_pmos w=2u l=4u
xdut vdda 0 vbe dvbe vbp vcp ibias ptat_core

.control
save dvbe
tran 0.1u 300u uic

* delta VBE at the end of each step
meas tran dvbe_low  avg v(dvbe) from=90u  to=100u
meas tran dvbe_mid  avg v(dvbe) from=190u to=200u
meas tran dvbe_high avg v(dvbe) from=290u to=300u
let dvbe_shift_pct = 100 * abs(dvbe_high - dvbe_low) / dvbe_mid

let dvbe_mv = 1000 * dvbe_mid
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_shift_pct = $&dvbe_shift_pct"
.endc

.end
