Wastherm OTA: open-loop DC gain on the OTA alone

* ==============================================================================
* ota_gain.sp  Open-loop gain of the OTA with bench replicas of the core bias
* ==============================================================================

vdd vdda 0 {vdd}
vinp inp 0 dc 0.49 ac 1

* ------------------------------------------------------------------------------
* Core bias replicas
* ------------------------------------------------------------------------------

* The core's currents at the corner (iref, icas, idiv) are parameters of the
* corners in the OTA's configuration.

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
