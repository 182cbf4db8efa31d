* ==============================================================================
* clockgen.sp  Non-overlapping switch phases and comparator strobe
* ==============================================================================

.subckt clockgen vdda vssa clk sel rst strobe s1 s1_b s1d s1d_b s2a s2a_b s2v s2v_b
+ s2d s2d_b rs rs_b

* Output inverters are sized for about 20 fF of switch gates and wiring on each
* net. Logic inside is minimum size.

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
* It follows s1, so it rises a non-overlap delay after s2d opens and falls
* within 2 ns of the rising clk edge, long before phase 2 closes a switch
* (signoff sim clockgen, all three corners, schematic).
XMSTP   strobe   s1_b     vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMSTN   strobe   s1_b     vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 1 bottom-plate delay
* ------------------------------------------------------------------------------

* Each delay stage holds back only the falling edge of its input. A long PMOS
* with its gate at vssa starves the pull-up of a small MIM capacitor, so no
* bias current is needed. The long PMOS sits below the switch so that its
* channel charge is not dumped onto the ramp. A long-channel inverter follows
* to keep the crossbar current of the slow ramp low.

* 15 um starve and 6 fF: s1d opens 20 ns after s1 at tt, 12 ns at ff and 0 C
* (signoff sim clockgen, schematic)
XMD1P   d1_st    phase1   vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMD1S   d1_ramp  vssa     d1_st   vdda sg13_lv_pmos w=0.15u l=15u   ng=1
XMD1N   d1_ramp  phase1   vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCD1    d1_ramp  vssa     cap_cmim w=2u l=2u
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

* 30 um starve and 39 fF: 154 ns of non-overlap at tt, 93 ns at ff and 0 C
* (signoff sim clockgen, schematic)
XMN1P   n1_st    phase1d  vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMN1S   n1_ramp  vssa     n1_st   vdda sg13_lv_pmos w=0.15u l=30u   ng=1
XMN1N   n1_ramp  phase1d  vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCN1    n1_ramp  vssa     cap_cmim w=5u l=5u
XMN1BP  busy1    n1_ramp  vdda    vdda sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMN1BN  busy1    n1_ramp  vssa    vssa sg13_lv_nmos w=0.15u l=0.5u  ng=1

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
* so gating it with phase2 cannot glitch s2a or s2v.
XMSLP   sel_b    sel      vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMSLN   sel_b    sel      vssa    vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* s2a = phase2 and not sel, NAND sized to drive s2a_b
XMAGP1  s2a_b    phase2   vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMAGP2  s2a_b    sel_b    vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMAGN1  s2a_b    phase2   a_mid   vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMAGN2  a_mid    sel_b    vssa    vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMS2AP  s2a      s2a_b    vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS2AN  s2a      s2a_b    vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* s2v = phase2 and sel
XMVGP1  s2v_b    phase2   vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMVGP2  s2v_b    sel      vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMVGN1  s2v_b    phase2   v_mid   vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMVGN2  v_mid    sel      vssa    vssa sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMS2VP  s2v      s2v_b    vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMS2VN  s2v      s2v_b    vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Phase 2 bottom-plate delay
* ------------------------------------------------------------------------------

* same as phase 1
XMD2P   d2_st    phase2   vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMD2S   d2_ramp  vssa     d2_st   vdda sg13_lv_pmos w=0.15u l=15u   ng=1
XMD2N   d2_ramp  phase2   vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCD2    d2_ramp  vssa     cap_cmim w=2u l=2u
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
XMN2P   n2_st    phase2d  vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMN2S   n2_ramp  vssa     n2_st   vdda sg13_lv_pmos w=0.15u l=30u   ng=1
XMN2N   n2_ramp  phase2d  vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCN2    n2_ramp  vssa     cap_cmim w=5u l=5u
XMN2BP  busy2    n2_ramp  vdda    vdda sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMN2BN  busy2    n2_ramp  vssa    vssa sg13_lv_nmos w=0.15u l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Integrator reset
* ------------------------------------------------------------------------------

XMRSBP  rs_b     rst      vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMRSBN  rs_b     rst      vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMRSP   rs       rs_b     vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMRSN   rs       rs_b     vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

.ends clockgen
