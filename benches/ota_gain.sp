Wastherm OTA: open-loop DC gain on the OTA alone

* ==============================================================================
* ota_gain.sp  Open-loop gain of the OTA with bench replicas of the core bias
* ==============================================================================

vdd vdda 0 {vdd}
vinp inp 0 dc 0.49 ac 1

* ------------------------------------------------------------------------------
* Core bias replicas
* ------------------------------------------------------------------------------

* Reference branch current, cascode-bias diode current and diverted collector
* current of the core, in nA. They are the means over 280 to 300 us of a
* transient of the extracted core alone, powered up by a 10 us supply ramp,
* with a 2u/4u PMOS diode on ibias and copies of the reference branch and of
* the diode with their drains held at vbp and vcp, run at each corner:
*
*   corner    reference  vcp diode  diverted
*   tt          206.9       66.3      206.9
*   ss_cold     171.4       50.6      171.4
*   ff_hot      273.3       58.4      273.2
*
* Each corner has its own supply, so the supply selects the corner's row.
.param iref = {vdd < 1.14 ? 171.4n : (vdd > 1.26 ? 273.3n : 206.9n)}
.param icas = {vdd < 1.14 ? 50.6n  : (vdd > 1.26 ? 58.4n  : 66.3n)}
.param idiv = {vdd < 1.14 ? 171.4n : (vdd > 1.26 ? 273.2n : 206.9n)}

* reference branch, two halves of mirror and cascode
xmrm1 nr1 vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
xmrc1 vbp vcp nr1  vdda sg13_lv_pmos w=0.5u l=1.08u
xmrm2 nr2 vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
xmrc2 vbp vcp nr2  vdda sg13_lv_pmos w=0.5u l=1.08u
iref vbp 0 {iref}

* cascode-bias diode
xmdc vcp vcp vdda vdda sg13_lv_pmos w=0.15u l=6u
icas vcp 0 {icas}

* the core sinks its diverted share out of ibias
idiv ibias 0 {idiv}

* ------------------------------------------------------------------------------
* OTA in DC unity feedback
* ------------------------------------------------------------------------------

xdut vdda 0 vbp vcp ibias inp inn out ota

* The loop is closed at DC only, so out settles at the inp level. A buffer
* keeps the loop from loading out, and the resistor is kept low because
* the input pair's gate current (about a picoampere) flows through it. The
* gain is read against the differential input, so the rest of the loop
* does not enter it.
eloop buffer 0 out 0 1
rloop buffer inn 1meg
cloop inn 0 1

.control
save out inp inn
op
let out_v = v(out)
echo "out_v = $&out_v"

ac dec 20 0.01 100meg
let gain = mag(v(out) / (v(inp) - v(inn)))
let gain_db_curve = db(gain)
meas ac gain_db find gain_db_curve at=0.1
meas ac ugf_hz when gain_db_curve=0 fall=1
.endc

.end
