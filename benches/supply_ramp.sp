Wastherm PTAT core: start-up after a supply ramp of set length

* ==============================================================================
* supply_ramp.sp  PTAT current after a supply ramp of set length
* ==============================================================================

.param ramp = 10u

* The record runs 600 us past the end of the ramp, three times the power-up
* limit, so that its last 5 % gives the final current.
.csparam stop = {ramp + 600u}

vdd supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdda 10

* OTA bias input stand-in on the diverted share
xmload ibias ibias vdda vdda sg13_lv_pmos w=2u l=4u
xdut vdda 0 vbe dvbe vbp vcp ibias ptat_core

* With the redrawn core, a 1 us ramp stalled the solver where Qb snaps on at
* tt and ss_cold, at the default charge tolerance
.option chgtol=1e-16

.control
save @q.xdut.xqb.qnpn13g2[ic] vbe supply

* steps above 0.1 us stall the solver where the loop snaps on
tran 0.1u $&stop uic

let iptat = @q.xdut.xqb.qnpn13g2[ic]
let source = v(supply)
wrdata supply_ramp.dat iptat v(vbe) source
.endc

.end
