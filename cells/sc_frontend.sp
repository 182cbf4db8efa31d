* ==============================================================================
* sc_frontend.sp  Sampling capacitors, switches and vcm of the integrator
* ==============================================================================

.subckt sc_frontend vdda vssa vbp vbe dvbe inn out vcm s1 s1d s1d_b s2a s2v
+ s2d s2d_b rs

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

* unit cap_cmim 4 um x 4 um, about 24.6 fF
* alpha*Cu, nine units, top plate topa, bottom plate bota
XCA1  topa bota cap_cmim w=4u l=4u
XCA2  topa bota cap_cmim w=4u l=4u
XCA3  topa bota cap_cmim w=4u l=4u
XCA4  topa bota cap_cmim w=4u l=4u
XCA5  topa bota cap_cmim w=4u l=4u
XCA6  topa bota cap_cmim w=4u l=4u
XCA7  topa bota cap_cmim w=4u l=4u
XCA8  topa bota cap_cmim w=4u l=4u
XCA9  topa bota cap_cmim w=4u l=4u

* Cu
XCV1  topv botv cap_cmim w=4u l=4u

* C_int, ten units, top plates on the summing node
XCI1  inn  out  cap_cmim w=4u l=4u
XCI2  inn  out  cap_cmim w=4u l=4u
XCI3  inn  out  cap_cmim w=4u l=4u
XCI4  inn  out  cap_cmim w=4u l=4u
XCI5  inn  out  cap_cmim w=4u l=4u
XCI6  inn  out  cap_cmim w=4u l=4u
XCI7  inn  out  cap_cmim w=4u l=4u
XCI8  inn  out  cap_cmim w=4u l=4u
XCI9  inn  out  cap_cmim w=4u l=4u
XCI10 inn  out  cap_cmim w=4u l=4u

* ------------------------------------------------------------------------------
* Phase 1 switches
* ------------------------------------------------------------------------------

* Top plates to vcm
* Every switch that touches the summing node or a top plate is a lone NMOS.
* A PMOS there leaks into the summing node through its drain junction, which
* faces an n-well at vdda (1.3 pA at 85 C), and barely conducts at 0.4 V.
* They are of minimum width: the charge that each leaves on a top plate or
* the summing node as it opens does not scale with its capacitor, so it
* weighs nine times more on the VBE transfer than on the dVBE transfer.
XS1AN topa s1    vcm  vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XS1VN topv s1    vcm  vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* bottom plates to dvbe and vssa
XD1AN bota s1d   dvbe vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1AP bota s1d_b dvbe vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XD1VN botv s1d   vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1VP botv s1d_b vssa vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 2 switches
* ------------------------------------------------------------------------------

* sel = 0, alpha*Cu transfers
XS2AN topa s2a   inn  vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XH2AN topv s2a   vcm  vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* sel = 1, Cu transfers
XS2VN topv s2v   inn  vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XH2VN topa s2v   vcm  vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* bottom plates to vssa and vbe
XD2AN bota s2d   vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2AP bota s2d_b vssa vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XD2VN botv s2d   vbe  vssa sg13_lv_nmos w=0.3u l=0.13u ng=1
XD2VP botv s2d_b vbe  vdda sg13_lv_pmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Integrator reset
* ------------------------------------------------------------------------------

* A lone NMOS, as on the top plates. The dummy of half its width takes back
* the channel charge that the switch leaves on the summing node as the reset
* opens, which would otherwise start every conversion a few mV off. The
* dummy must close after the switch has opened, so its gate comes from an
* inverter on rs here, and not from the clock generator's rs_b, which moves
* first.
XRSN  inn  rs      out  vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XRSD  inn  rs_late inn  vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XRLP  rs_late rs   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XRLN  rs_late rs   vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------

* Six PTAT copies at the core mirror's length, 460 nA at tt. Being narrow,
* each gives relatively less current when slow and more when fast, which
* offsets the threshold spread of the diode below. The current is six times
* that which sets the voltage alone, so that vcm settles within a phase from
* the charge that the top plates and the comparator's precharge draw at each
* phase edge (design failure note "vcm not settled within a phase").
XMV1  vcm  vbp   vdda vdda sg13_lv_pmos w=0.32u l=1u ng=1
XMV2  vcm  vbp   vdda vdda sg13_lv_pmos w=0.32u l=1u ng=1
XMV3  vcm  vbp   vdda vdda sg13_lv_pmos w=0.32u l=1u ng=1
XMV4  vcm  vbp   vdda vdda sg13_lv_pmos w=0.32u l=1u ng=1
XMV5  vcm  vbp   vdda vdda sg13_lv_pmos w=0.32u l=1u ng=1
XMV6  vcm  vbp   vdda vdda sg13_lv_pmos w=0.32u l=1u ng=1

* Self-cascode diode, six slices. The long bottom devices set a drop that
* rises with temperature under the wide top devices, which lifts vcm at
* ff_hot, where the OTA's output cascode needs it (design failure note "OTA
* gain lost at the bottom of the swing").
XMVT1 vcm  vcm   vmid vssa sg13_lv_nmos w=10u  l=0.5u ng=1
XMVT2 vcm  vcm   vmid vssa sg13_lv_nmos w=10u  l=0.5u ng=1
XMVT3 vcm  vcm   vmid vssa sg13_lv_nmos w=10u  l=0.5u ng=1
XMVT4 vcm  vcm   vmid vssa sg13_lv_nmos w=10u  l=0.5u ng=1
XMVT5 vcm  vcm   vmid vssa sg13_lv_nmos w=10u  l=0.5u ng=1
XMVT6 vcm  vcm   vmid vssa sg13_lv_nmos w=10u  l=0.5u ng=1
XMVB1 vmid vcm   vssa vssa sg13_lv_nmos w=0.15u l=32u ng=1
XMVB2 vmid vcm   vssa vssa sg13_lv_nmos w=0.15u l=32u ng=1
XMVB3 vmid vcm   vssa vssa sg13_lv_nmos w=0.15u l=32u ng=1
XMVB4 vmid vcm   vssa vssa sg13_lv_nmos w=0.15u l=32u ng=1
XMVB5 vmid vcm   vssa vssa sg13_lv_nmos w=0.15u l=32u ng=1
XMVB6 vmid vcm   vssa vssa sg13_lv_nmos w=0.15u l=32u ng=1

* decoupling, 0.2 pF
XCD   vcm  vssa  cap_cmim w=11.5u l=11.5u

.ends sc_frontend
