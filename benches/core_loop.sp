Wastherm PTAT core: loop phase margin with the sampling capacitors

* ==============================================================================
* core_loop.sp  Phase margin of the core loop in both clock phases
* ==============================================================================

vdd vdda 0 {vdd}
vcm vcm 0 0.45

* ------------------------------------------------------------------------------
* Loads of the next stages
* ------------------------------------------------------------------------------

* OTA tail and vcm generator on vbp, OTA load cascodes on vcp
vtail tail 0 {vdd-0.3}
vcascode cascode 0 {vdd-0.12}
xmtail tail vbp vdda vdda sg13_lv_pmos w=0.75u l=1u
xmvcm1 tail vbp vdda vdda sg13_lv_pmos w=0.32u l=1u
xmvcm2 tail vbp vdda vdda sg13_lv_pmos w=0.32u l=1u
xmvcm3 tail vbp vdda vdda sg13_lv_pmos w=0.32u l=1u
xmvcm4 tail vbp vdda vdda sg13_lv_pmos w=0.32u l=1u
xmvcm5 tail vbp vdda vdda sg13_lv_pmos w=0.32u l=1u
xmvcm6 tail vbp vdda vdda sg13_lv_pmos w=0.32u l=1u
xmcasa tail vcp cascode vdda sg13_lv_pmos w=4u l=1u
xmcasb tail vcp cascode vdda sg13_lv_pmos w=4u l=1u

* OTA bias input on the diverted share, through a current probe
vreturn ibias_load ibias 0
xmload ibias_load ibias_load vdda vdda sg13_lv_pmos w=2u l=4u

* alpha*Cu on E1 in phase 1, Cu on B in phase 2, each through its switch
rswitch1 dvbe sample1 1
xcdvbe sample1 vcm cap_cmim w=12.2u l=12.2u
rswitch2 vbe sample2 1
xcvbe sample2 vcm cap_cmim w=4.05u l=4.05u

* ------------------------------------------------------------------------------
* Core and loop probe
* ------------------------------------------------------------------------------

xdut vdda 0 vbe dvbe vbp vcp ibias ptat_core

* Test current into the mirror gate. Q4's collectors drive vbp as a current
* source, so the current that they return is the loop's return. The diverted
* half has the same base and emitter and carries the same small-signal
* current, so the return is read in vreturn: T = i / (1 - i).
iinject 0 vbp dc 0 ac 1

.control
save vbe vreturn#branch

* phase 1
alter rswitch2 = 1e9
ac dec 20 1k 1g
let loop = i(vreturn) / (1 - i(vreturn))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac crossover when gain=1 fall=1
meas ac phase_at find phase at=crossover
let phase_margin_deg = 180 + phase_at
let crossover_khz = crossover / 1000
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"

* phase 2
alter rswitch1 = 1e9
alter rswitch2 = 1
ac dec 20 1k 1g
let loop = i(vreturn) / (1 - i(vreturn))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac crossover when gain=1 fall=1
meas ac phase_at find phase at=crossover
let phase_margin_deg = 180 + phase_at
let crossover_khz = crossover / 1000
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
