* ==============================================================================
* ptat_core.sp  Split-collector compensated dVBE PTAT core
* ==============================================================================

.subckt ptat_core vdda vssa vbe dvbe vbp vcp ibias

* ------------------------------------------------------------------------------
* Bipolar core
* ------------------------------------------------------------------------------

* self-heating at these currents is millikelvin and stalls the solver at zero
* current, so every npn13G2 carries selft=0

* Qa, 8 units: 25 nA each, density 1/8 of Qb
XQA1 vbe vbe dvbe vssa npn13G2 Nx=1 selft=0
XQA2 vbe vbe dvbe vssa npn13G2 Nx=1 selft=0
XQA3 vbe vbe dvbe vssa npn13G2 Nx=1 selft=0
XQA4 vbe vbe dvbe vssa npn13G2 Nx=1 selft=0
XQA5 vbe vbe dvbe vssa npn13G2 Nx=1 selft=0
XQA6 vbe vbe dvbe vssa npn13G2 Nx=1 selft=0
XQA7 vbe vbe dvbe vssa npn13G2 Nx=1 selft=0
XQA8 vbe vbe dvbe vssa npn13G2 Nx=1 selft=0

* Qb, 1 unit at the full branch current
XQB  cb vbe vssa vssa npn13G2 Nx=1 selft=0

* Q4, 8 units split 4 : 4, theta = 1/2. With four units a share, each share
* lies symmetric about both axes through Qb in the array, which a share of
* three cannot. Q4 then runs at I/4 a unit, still between the densities of
* Qa and Qb.
XQ4R1 vbp cb vssa vssa npn13G2 Nx=1 selft=0
XQ4R2 vbp cb vssa vssa npn13G2 Nx=1 selft=0
XQ4R3 vbp cb vssa vssa npn13G2 Nx=1 selft=0
XQ4R4 vbp cb vssa vssa npn13G2 Nx=1 selft=0
XQ4D1 ibias cb vssa vssa npn13G2 Nx=1 selft=0
XQ4D2 ibias cb vssa vssa npn13G2 Nx=1 selft=0
XQ4D3 ibias cb vssa vssa npn13G2 Nx=1 selft=0
XQ4D4 ibias cb vssa vssa npn13G2 Nx=1 selft=0

* VT ln 8 / 200 nA
XR1 dvbe vssa vssa rppd w=0.5u l=130.5u b=3

* dominant pole of the core loop
XCCB cb vssa cap_cmim w=51.5u l=51.5u

* ------------------------------------------------------------------------------
* Cascode mirror
* ------------------------------------------------------------------------------

* Figures in this section and the next two are from the core in the ota_loop
* circuit after a power-up transient (hand runs, schematic), with the mirror
* and the sense copy still single 1/1 um devices, except the halves' currents.

* Three equal branches, so M = b = 1. W/L = 1 at about 200 nA keeps them in
* moderate inversion (VSG - VT of 36 mV at tt), so VDSAT is about 0.12 V and
* mirror plus cascode fit above B at ss_cold (0.14 + 0.27 V of 0.41 V).
* The cascodes are the same units on one gate, so the three mirror drains sit
* within 1.2 mV of each other at tt, though B and CB differ by 30 mV.
* Each branch is two halves in parallel, placed about one centroid. Narrow
* halves carry more than half a 1/1 um device at the same VSG, so their L is
* 1.08 um: at the core current and 0.15 V VDS a pair carries 1.6% more at tt,
* 4.0% less at ss_cold and 8.2% more at ff_hot. The copies in the OTA and the
* front end, sized against the 1/1 um device, move the other way (about
* -1.5%, +4.2% and -7.6%).
XMPR1 nr1 vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
XMCR1 vbp vcp nr1  vdda sg13_lv_pmos w=0.5u l=1.08u
XMPR2 nr2 vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
XMCR2 vbp vcp nr2  vdda sg13_lv_pmos w=0.5u l=1.08u
XMPA1 na1 vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
XMCA1 vbe vcp na1  vdda sg13_lv_pmos w=0.5u l=1.08u
XMPA2 na2 vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
XMCA2 vbe vcp na2  vdda sg13_lv_pmos w=0.5u l=1.08u
XMPB1 nb1 vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
XMCB1 cb  vcp nb1  vdda sg13_lv_pmos w=0.5u l=1.08u
XMPB2 nb2 vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
XMCB2 cb  vcp nb2  vdda sg13_lv_pmos w=0.5u l=1.08u

* ------------------------------------------------------------------------------
* Cascode gate bias
* ------------------------------------------------------------------------------

* Narrow long diode, so that its VSG exceeds the cascodes' by the VDS of the
* mirror devices. That is 0.15 V at tt, 0.14 V at ss_cold and 0.12 V at
* ff_hot, near their VDSAT of 0.11 to 0.15 V.
XMDC vcp vcp vdda vdda sg13_lv_pmos w=0.15u l=6u

* Sink of the diode, needing no bias. Eight 40 um NMOS in series with gates
* at vdda make a 320 um channel, which draws a fifth to a third of the core
* current through XMDC (66 nA at tt, 51 nA at ss_cold, 58 nA at ff_hot).
XNC1 vcp vdda nc1 vssa sg13_lv_nmos w=0.15u l=40u
XNC2 nc1 vdda nc2 vssa sg13_lv_nmos w=0.15u l=40u
XNC3 nc2 vdda nc3 vssa sg13_lv_nmos w=0.15u l=40u
XNC4 nc3 vdda nc4 vssa sg13_lv_nmos w=0.15u l=40u
XNC5 nc4 vdda nc5 vssa sg13_lv_nmos w=0.15u l=40u
XNC6 nc5 vdda nc6 vssa sg13_lv_nmos w=0.15u l=40u
XNC7 nc6 vdda nc7 vssa sg13_lv_nmos w=0.15u l=40u
XNC8 nc7 vdda vssa vssa sg13_lv_nmos w=0.15u l=40u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Sense copy, one branch of the mirror and its cascode, in halves at the ends
* of the mirror row, which offers the full core current to the sense node.
XMSS1 nsc1  vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
XMSC1 sense vcp nsc1 vdda sg13_lv_pmos w=0.5u l=1.08u
XMSS2 nsc2  vbp vdda vdda sg13_lv_pmos w=0.5u l=1.08u
XMSC2 sense vcp nsc2 vdda sg13_lv_pmos w=0.5u l=1.08u

* Sense sink, the same chain as the cascode-bias sink. Its current is set by
* vdda, not by the core: 75 nA at tt, 59 nA at ss_cold and 66 nA at ff_hot.
* Once the core runs, the copy could carry 2.8 to 4.1 times that, so sense
* rises to within 22 mV of vdda.
XNS1 sense vdda ns1 vssa sg13_lv_nmos w=0.15u l=40u
XNS2 ns1 vdda ns2 vssa sg13_lv_nmos w=0.15u l=40u
XNS3 ns2 vdda ns3 vssa sg13_lv_nmos w=0.15u l=40u
XNS4 ns3 vdda ns4 vssa sg13_lv_nmos w=0.15u l=40u
XNS5 ns4 vdda ns5 vssa sg13_lv_nmos w=0.15u l=40u
XNS6 ns5 vdda ns6 vssa sg13_lv_nmos w=0.15u l=40u
XNS7 ns6 vdda ns7 vssa sg13_lv_nmos w=0.15u l=40u
XNS8 ns7 vdda vssa vssa sg13_lv_nmos w=0.15u l=40u

* Injector into CB. Long and narrow, so that with sense near vdda it leaks
* only 11 pA at ff_hot, against the 0.5 nA allowed there because leakage
* into CB shifts dVBE.
XMSI cb sense vdda vdda sg13_lv_pmos w=0.15u l=8u

.ends ptat_core
