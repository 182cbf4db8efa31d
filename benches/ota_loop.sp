Wastherm OTA: phase margin in the integrator's transfer phase

* ==============================================================================
* ota_loop.sp  Loop gain of the integrator around the OTA
* ==============================================================================

vdd      vdda    0 {vdd}
vddota   vdda_ota 0 {vdd}

* ------------------------------------------------------------------------------
* Core bias and front end
* ------------------------------------------------------------------------------

xcore vdda 0 vbe dvbe vbp vcp ibias ptat_core


xfront vdda 0 vbp vbe dvbe summing out vcm s1 s1d s1d_b s2a s2v s2d s2d_b rs
+ sc_frontend

* Phase 2 held static. The dVBE transfer runs first, and the VBE transfer
* is selected below by swapping the resistors of s2a and s2v.
vhigh  high  0 {vdd}
rs1    s1    0    10k
rs1d   s1d   0    10k
rs1db  s1d_b high 10k
rs2d   s2d   high 10k
rs2db  s2d_b 0    10k
rrs    rs    0    10k
rs2ah  s2a   high 10k
rs2al  s2a   0    1e12
rs2vh  s2v   high 1e12
rs2vl  s2v   0    10k

* ------------------------------------------------------------------------------
* OTA, loads and loop probe
* ------------------------------------------------------------------------------

xota vdda_ota 0 vbp vcp ibias vcm gate out ota

* comparator idle between strobes, and wiring
xcmp vdda 0 out vcm 0 q qb comparator
xwire_out out     0 cap_cmim w=2.6u l=2.6u
xwire_sum summing 0 cap_cmim w=1.8u l=1.8u

* The summing node has no DC path in phase 2. A large inductor from out
* closes the loop at DC only, far below the crossover.
lbias out summing 1e9

* Double injection between the summing node and the OTA input
* (voltage in vinject, current in iinject, the OTA side read in vsense).
vinject probe summing dc 0 ac 0
vsense  probe gate    dc 0
iinject 0 probe dc 0 ac 0

* With the comparator extracted, the operating points of the AC runs after
* the first fall back to a transient at tt, where the comparator's tail
* floats between off devices. A shunt of 1 TOhm on every node gives it a DC
* path. It takes 0.7 dB off the loop gain at 1 Hz, far below crossover, and
* the margins at tt stay within 0.1 degree of those that the schematic
* comparator gives without it.
.option rshunt=1e12

.control
save summing probe gate out vinject#branch vsense#branch vddota#branch
op
let idd_ua = -i(vddota) * 1e6
echo "idd_ua = $&idd_ua"

* dVBE transfer
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 40 1 1g
set voltage_plot = $curplot
let voltage_ratio = -v(summing) / v(probe)
let open_loop = -v(out) / v(probe)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1 1g
let current_ratio = i(vinject) / i(vsense)
let loop = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover_dvbe when loop_db=0 fall=last
meas ac phase_dvbe find loop_phase at=crossover_dvbe
let gain_db = db({$voltage_plot}.open_loop[0])
let margin_dvbe = 180 + phase_dvbe
echo "gain_db = $&gain_db"
echo "margin_dvbe_deg = $&margin_dvbe"
set dvbe_plot = $curplot

* VBE transfer
alter rs2ah = 1e12
alter rs2al = 10k
alter rs2vh = 10k
alter rs2vl = 1e12
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 40 1 1g
set voltage_plot = $curplot
let voltage_ratio = -v(summing) / v(probe)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1 1g
let current_ratio = i(vinject) / i(vsense)
let loop = ({$voltage_plot}.voltage_ratio * current_ratio - 1) / ({$voltage_plot}.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover_vbe when loop_db=0 fall=last
meas ac phase_vbe find loop_phase at=crossover_vbe
let margin_vbe = 180 + phase_vbe

echo "margin_vbe_deg = $&margin_vbe"
let phase_margin_deg = margin_vbe
let margin_dvbe = {$dvbe_plot}.margin_dvbe
if margin_dvbe < margin_vbe
  let phase_margin_deg = margin_dvbe
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
