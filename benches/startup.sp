Wastherm PTAT core: start-up after a supply ramp

* ==============================================================================
* startup.sp  PTAT current after a 10 us supply ramp
* ==============================================================================

vdd supply 0 pwl(0 0 10u {vdd})
rsupply supply vdda 10

* OTA bias input stand-in on the diverted share
xmload ibias ibias vdda vdda sg13_lv_pmos w=2u l=4u
xdut vdda 0 vbe dvbe vbp vcp ibias ptat_core

.control
save @q.xdut.xqb.qnpn13g2[ic] vbe

* steps above 0.1 us stall the solver where the loop snaps on
tran 0.1u 400u uic

let iptat = @q.xdut.xqb.qnpn13g2[ic]
wrdata startup.dat iptat v(vbe)
.endc

.end
