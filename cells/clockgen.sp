* ==============================================================================
* clockgen.sp  Non-overlapping switch phases and comparator strobe
* ==============================================================================

.subckt clockgen vdda vssa clk sel rst strobe s1 s1_b s1d s1d_b s2a s2a_b s2v s2v_b
+ s2d s2d_b rs rs_b

* Output inverters are sized for about 20 fF of switch gates and wiring on each
* net. Logic inside is minimum size where no reason is given.

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

XMCKP1  clk_b    clk      vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMCKN1  clk_b    clk      vssa    vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCKP2  clk_buf  clk_b    vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMCKN2  clk_buf  clk_b    vssa    vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 1 gate
* ------------------------------------------------------------------------------

* phase1 = clk low and phase 2 released a non-overlap delay ago
XMG1P1  g1_mid   clk_buf  vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMG1P2  phase1   busy2    g1_mid  vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMG1N1  phase1   clk_buf  vssa    vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XMG1N2  phase1   busy2    vssa    vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* top plates
XMS1BP  s1_b     phase1   vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS1BN  s1_b     phase1   vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMS1P   s1       s1_b     vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS1N   s1       s1_b     vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* strobe
* It follows s1d, so it rises a non-overlap delay after s2d opens and falls
* with the bottom plates, 14 to 33 ns after the rising clk edge and long
* before phase 2 closes a switch. The comparator's precharge kicks out, inn
* and vcm by tens of mV, so it must come after the integrator reset has
* opened at the clk edge that starts a conversion, or the reset keeps the
* kick as an offset of a few mV.
XMSTP   strobe   s1d_b    vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMSTN   strobe   s1d_b    vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 1 bottom-plate delay
* ------------------------------------------------------------------------------

* Each delay stage holds back only the falling edge of its input. A long PMOS
* with its gate at vssa starves the pull-up of a MIM ramp, so no bias current
* is needed, and a long-channel inverter follows to keep the crossbar current
* of the slow ramp low.

* The starve PMOS sits at vdda, where its channel stays formed, and a short
* switch joins it to the ramp. The ramp capacitor is large against the
* starve's channel charge. A 15 um starve between the switch and a 6 fF ramp
* formed its channel anew at every edge, took about half of that charge from
* the ramp, and drove it to -0.54 V.

* 4 um starve and 51 fF: s1d opens 20 ns after s1 at tt, 33 ns at ss_cold and
* 14 ns at ff_hot (signoff sim clockgen, schematic)
XMD1S   d1_st    vssa     vdda    vdda sg13_lv_pmos w=0.15u l=4u    ng=1
XMD1P   d1_ramp  phase1   d1_st   vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XMD1N   d1_ramp  phase1   vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCD1    d1_ramp  vssa     cap_cmim w=5.8u l=5.8u
XMD1BP  phase1d  d1_ramp  vdda    vdda sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMD1BN  phase1d  d1_ramp  vssa    vssa sg13_lv_nmos w=0.15u l=0.5u  ng=1

* bottom plates
XMS1DBP s1d_b    phase1d  vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS1DBN s1d_b    phase1d  vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMS1DP  s1d      s1d_b    vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS1DN  s1d      s1d_b    vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 1 non-overlap delay
* ------------------------------------------------------------------------------

* 10 um starve and 200 fF: 149 ns of non-overlap at tt, 253 ns at ss_cold and
* 105 ns at ff_hot (signoff sim clockgen, schematic)
XMN1S   n1_st    vssa     vdda    vdda sg13_lv_pmos w=0.15u l=10u   ng=1
XMN1P   n1_ramp  phase1d  n1_st   vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN1N   n1_ramp  phase1d  vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCN1    n1_ramp  vssa     cap_cmim w=11.5u l=11.5u

* The follower's NMOS is wide to hold busy low while the phase gate that it
* feeds switches at a clk edge. At 0.15 um, busy2 was pulled to -0.1 V at
* ff_hot.
XMN1BP  busy1    n1_ramp  vdda    vdda sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMN1BN  busy1    n1_ramp  vssa    vssa sg13_lv_nmos w=0.45u l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Phase 2 gate
* ------------------------------------------------------------------------------

* phase2 = clk high and phase 1 released a non-overlap delay ago
XMG2P1  g2_mid   clk_b    vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMG2P2  phase2   busy1    g2_mid  vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMG2N1  phase2   clk_b    vssa    vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XMG2N2  phase2   busy1    vssa    vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Transfer select
* ------------------------------------------------------------------------------

* sel settles a few ns after the rising clk edge, long before phase2 rises,
* so gating it with phase2 cannot glitch s2a or s2v. The select inverters sink
* the pull-down current of s2v_b and s2a_b, hence their wider NMOS. The PMOS of
* sel_buf is minimum to keep its overshoot small when sel_b rises at ss_cold.
XMSLP   sel_b    sel      vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMSLN   sel_b    sel      vssa    vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMSBP   sel_buf  sel_b    vdda    vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XMSBN   sel_buf  sel_b    vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* Each gate's pull-down returns to the select line opposite to its PMOS
* select input instead of a series NMOS, so no stack node floats while sel
* changes with phase2 low. In a NAND, that node was kicked to -0.22 V by the channel charge
* of the lower device turning off.

* s2a = phase2 and not sel
XMAGP1  s2a_b    phase2   vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMAGP2  s2a_b    sel_b    vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMAGN   s2a_b    phase2   sel_buf vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMS2AP  s2a      s2a_b    vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS2AN  s2a      s2a_b    vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* s2v = phase2 and sel
XMVGP1  s2v_b    phase2   vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMVGP2  s2v_b    sel_buf  vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMVGN   s2v_b    phase2   sel_b   vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMS2VP  s2v      s2v_b    vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS2VN  s2v      s2v_b    vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 2 bottom-plate delay
* ------------------------------------------------------------------------------

* same as phase 1
XMD2S   d2_st    vssa     vdda    vdda sg13_lv_pmos w=0.15u l=4u    ng=1
XMD2P   d2_ramp  phase2   d2_st   vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XMD2N   d2_ramp  phase2   vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCD2    d2_ramp  vssa     cap_cmim w=5.8u l=5.8u
XMD2BP  phase2d  d2_ramp  vdda    vdda sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMD2BN  phase2d  d2_ramp  vssa    vssa sg13_lv_nmos w=0.15u l=0.5u  ng=1

* bottom plates
XMS2DBP s2d_b    phase2d  vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS2DBN s2d_b    phase2d  vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMS2DP  s2d      s2d_b    vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS2DN  s2d      s2d_b    vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 2 non-overlap delay
* ------------------------------------------------------------------------------

* same as phase 1
XMN2S   n2_st    vssa     vdda    vdda sg13_lv_pmos w=0.15u l=10u   ng=1
XMN2P   n2_ramp  phase2d  n2_st   vdda sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN2N   n2_ramp  phase2d  vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCN2    n2_ramp  vssa     cap_cmim w=11.5u l=11.5u
XMN2BP  busy2    n2_ramp  vdda    vdda sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMN2BN  busy2    n2_ramp  vssa    vssa sg13_lv_nmos w=0.45u l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Integrator reset
* ------------------------------------------------------------------------------

XMRSBP  rs_b     rst      vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMRSBN  rs_b     rst      vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMRSP   rs       rs_b     vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMRSN   rs       rs_b     vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

.ends clockgen
