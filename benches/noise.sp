Wastherm PTAT core: noise of VBE and delta VBE, and reading noise estimate

* ==============================================================================
* noise.sp  Core output noise and estimated reading noise
* ==============================================================================

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise figures of this bench are estimates from .noise
* at the operating point of each phase, held static.

vdd   vdda 0 {vdd}
vhigh high 0 {vdd}

* input that .noise requires; no figure is referred to it
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* ------------------------------------------------------------------------------
* Core, front end and OTA
* ------------------------------------------------------------------------------

xcore vdda 0 vbe dvbe vbp vcp ibias ptat_core

xfront vdda 0 vbp vbe dvbe summing out vcm s1 s1d s1d_b s2a s2v s2d s2d_b rs
+ sc_frontend

xota vdda 0 vbp vcp ibias vcm summing out ota

* comparator idle between strobes, and wiring
xcmp vdda 0 out vcm 0 q qb comparator
xwire_out out     0 cap_cmim w=2.6u l=2.6u
xwire_sum summing 0 cap_cmim w=1.8u l=1.8u

* ------------------------------------------------------------------------------
* Phase drive
* ------------------------------------------------------------------------------

* Phase 1 as written, so alpha*Cu samples E1. The control section swaps
* vphase1 and vphase2 for the VBE transfer of phase 2.
vphase1   p1   0 {vdd}
vphase1_b p1_b 0 0
vphase2   p2   0 0
vphase2_b p2_b 0 {vdd}

rs1   s1    p1   10k
rs1d  s1d   p1   10k
rs1db s1d_b p1_b 10k
rs2v  s2v   p2   10k
rs2d  s2d   p2   10k
rs2db s2d_b p2_b 10k

* transfer of alpha*Cu held open
rs2a  s2a   0    10k

* The integrator reset is held closed, so the OTA holds the summing node in
* both phases and the operating point is defined. The VBE capacitor's top
* plate then sees a low impedance, as at the virtual ground of a transfer.
rrs   rs    high 10k

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* Bands
* The first-order incremental loop weighs every transfer of a conversion
* equally, so a reading is the mean of the samples that it transfers. Noise
* above 1/(2*T) for a conversion of T = 10.24 ms (48.8 Hz) changes from
* sample to sample, and its variance falls with the number of transfers.
* Noise below it is common to every sample of a conversion and is taken
* whole. Noise below 1 Hz is left out, because it moves the readings of
* successive conversions together, as a drift. The wide band ends at the
* noise bandwidth 1/(4*R*C) of the sampling capacitor with the on-resistance
* of its two switches, taken from their conductance at the operating point.
* The node noise in that band holds part of the switches' own noise, which
* the kT/C figures count again, so the estimate errs high.

* A shunt of 1 Pohm on every node adds 0.4 fA and no noise of note to any
* node, and lets ngspice find the operating points of the front end of lone
* NMOS switches, which failed without it
.option rshunt=1e15

* The temperature step of the count slope needs more than the default 50
* iterations to follow the core on the extracted front end
.option itl2=1000

.control
save all
op
set op_plot = $curplot
let vbe_v = v(vbe)
let dvbe_v = v(dvbe)
let supply = v(vdda)
let kelvin = @rrs[temp] + 273.15
echo "vbe_v = $&vbe_v"
echo "dvbe_v = $&dvbe_v"

* Capacitors at this corner
let cu = @c.xfront.xcv1.c1[capacitance]
let alpha_cu = @c.xfront.xca1.c1[capacitance] + @c.xfront.xca2.c1[capacitance]
+            + @c.xfront.xca3.c1[capacitance] + @c.xfront.xca4.c1[capacitance]
+            + @c.xfront.xca5.c1[capacitance] + @c.xfront.xca6.c1[capacitance]
+            + @c.xfront.xca7.c1[capacitance] + @c.xfront.xca8.c1[capacitance]
+            + @c.xfront.xca9.c1[capacitance]
let alpha = alpha_cu / cu
let cu_ff = cu * 1e15
echo "cu_ff = $&cu_ff"
echo "alpha = $&alpha"

* dVBE, phase 1
let switch_ohm = 1 / (@n.xfront.xd1an.nsg13_lv_nmos[gds] + @n.xfront.xd1ap.nsg13_lv_pmos[gds])
+              + 1 / @n.xfront.xs1an.nsg13_lv_nmos[gds]
let dvbe_band = 1 / (4 * switch_ohm * alpha_cu)
let dvbe_band_mhz = dvbe_band / 1e6
echo "dvbe_band_mhz = $&dvbe_band_mhz"
set band_hz = $&dvbe_band
noise v(dvbe) vnoise_input dec 20 1 48.8
set low_plot = $curplot
noise v(dvbe) vnoise_input dec 20 48.8 $band_hz
set wide_plot = $curplot
setplot $op_plot
let dvbe_low_uv = 1e6 * {$low_plot}.onoise_total
let dvbe_wide_uv = 1e6 * {$wide_plot}.onoise_total
echo "dvbe_noise_low_uv = $&dvbe_low_uv"
echo "dvbe_noise_uv = $&dvbe_wide_uv"

* VBE, phase 2 transfer of Cu
alter vphase1 dc = 0
alter vphase1_b dc = $&supply
alter vphase2 dc = $&supply
alter vphase2_b dc = 0
op
let vbe_phase2_v = v(vbe)
let switch_ohm = 1 / (@n.xfront.xd2vn.nsg13_lv_nmos[gds] + @n.xfront.xd2vp.nsg13_lv_pmos[gds])
+              + 1 / @n.xfront.xs2vn.nsg13_lv_nmos[gds]
let vbe_band = 1 / (4 * switch_ohm * {$op_plot}.cu)
let vbe_band_mhz = vbe_band / 1e6
echo "vbe_phase2_v = $&vbe_phase2_v"
echo "vbe_band_mhz = $&vbe_band_mhz"
set band_hz = $&vbe_band
noise v(vbe) vnoise_input dec 20 1 48.8
set low_plot = $curplot
noise v(vbe) vnoise_input dec 20 48.8 $band_hz
set wide_plot = $curplot
setplot $op_plot
let vbe_low_uv = 1e6 * {$low_plot}.onoise_total
let vbe_wide_uv = 1e6 * {$wide_plot}.onoise_total
echo "vbe_noise_low_uv = $&vbe_low_uv"
echo "vbe_noise_uv = $&vbe_wide_uv"

* OTA, phase 2
* The summing node against vcm, with the OTA in unity feedback through the
* reset, carries the OTA's input-referred noise up to the loop's bandwidth,
* and the loop limits it above. vcm's own noise, which the summing node
* follows, drops out of the difference as it does from a transfer, whose top
* plates sample and give up their charge against vcm. A transfer feeds back
* less than all of the output, so this errs high. The devices are not
* separated, because ngspice's summary per device gives OSDI devices shares
* larger than the total.
noise v(summing, vcm) vnoise_input dec 20 1 48.8
set low_plot = $curplot
noise v(summing, vcm) vnoise_input dec 20 48.8 $band_hz
set wide_plot = $curplot
setplot $op_plot
let ota_low_uv = 1e6 * {$low_plot}.onoise_total
let ota_wide_uv = 1e6 * {$wide_plot}.onoise_total
echo "ota_noise_low_uv = $&ota_low_uv"
echo "ota_noise_uv = $&ota_wide_uv"

* Count slope
* mu = alpha*dVBE / (VBE + alpha*dVBE), from operating points at the bench's
* temperature and 10 K above. A sweep that started 5 K below it failed to
* find its first operating point with the front end of lone NMOS switches.
let cold = kelvin - 273.15
let hot = kelvin - 273.15 + 10
dc temp $&cold $&hot 10
set sweep_plot = $curplot
setplot $op_plot
let vbe_sweep = {$sweep_plot}.v(vbe)
let dvbe_sweep = {$sweep_plot}.v(dvbe)
let mu = alpha * dvbe_sweep / (vbe_sweep + alpha * dvbe_sweep)
let mu_per_kelvin = (mu[1] - mu[0]) / 10
let counts_per_kelvin = 1024 * mu_per_kelvin
echo "counts_per_kelvin = $&counts_per_kelvin"

* Sampling noise
* kT/C of one sampling event. A transfer takes it twice, once when the
* capacitor samples and once when it gives up its charge, which is the
* usual estimate for an integrator without correlated double sampling.
let kt = 1.380649e-23 * kelvin
let ktc_dvbe_uv = 1e6 * sqrt(kt / alpha_cu)
let ktc_vbe_uv = 1e6 * sqrt(kt / cu)
echo "ktc_dvbe_uv = $&ktc_dvbe_uv"
echo "ktc_vbe_uv = $&ktc_vbe_uv"

* Reading noise
* Of 1024 cycles, 1024*(1 - mu) transfer dVBE and 1024*mu transfer VBE.
* Each sample's noise is referred to mu through its sensitivity, the wide
* band and kT/C are averaged over the transfers, and the paths are taken as
* independent. The OTA's noise at the end of a transfer enters as V_os does,
* alpha*v on a dVBE transfer and v on a VBE transfer in units of C_u, and
* moves the count by that charge over VBE + alpha*dVBE. Its low band is common
* to every transfer of a conversion.
let mu_here = alpha * dvbe_v / (vbe_v + alpha * dvbe_v)
let span = (vbe_v + alpha * dvbe_v)^2
let per_dvbe = alpha * vbe_v / span
let per_vbe = alpha * dvbe_v / span
let dvbe_transfers = 1024 * (1 - mu_here)
let vbe_transfers = 1024 * mu_here
let dvbe_var = (dvbe_wide_uv^2 + 2 * ktc_dvbe_uv^2) / dvbe_transfers + dvbe_low_uv^2
let vbe_var = (vbe_wide_uv^2 + 2 * ktc_vbe_uv^2) / vbe_transfers + vbe_low_uv^2
let core_var = per_dvbe^2 * dvbe_var + per_vbe^2 * vbe_var
let ota_wide_charge = sqrt(alpha^2 * dvbe_transfers + vbe_transfers) * ota_wide_uv
let ota_low_charge = (alpha * dvbe_transfers + vbe_transfers) * ota_low_uv
let ota_var = (ota_wide_charge^2 + ota_low_charge^2) / (1024 * (vbe_v + alpha * dvbe_v))^2
let ota_count_noise = 1024 * 1e-6 * sqrt(ota_var)
let mu_noise = 1e-6 * sqrt(core_var + ota_var)
let count_noise = 1024 * mu_noise
let reading_noise_c = mu_noise / mu_per_kelvin
echo "ota_count_noise = $&ota_count_noise"
echo "count_noise = $&count_noise"
echo "reading_noise_c = $&reading_noise_c"
.endc

.end
