* ==============================================================================
* comparator.sp  StrongARM latch with PMOS inputs and SR latch
* ==============================================================================

.subckt comparator vdda vssa inp inn strobe q qb

* ------------------------------------------------------------------------------
* Strobe inverter
* ------------------------------------------------------------------------------

* drives the tail and four precharge gates
XMSTP  strobe_b strobe   vdda    vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMSTN  strobe_b strobe   vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------

* tail, resolves 1 mV in 2.3 ns at ss_cold (signoff sim comparator, schematic)
XMT    tail     strobe_b vdda    vdda sg13_lv_pmos w=1u    l=0.13u ng=1

* input pair, longer than minimum for matching
* The lower gate carries more current, so inp > inn lets latch_n rise first.
XMIP   drain_p  inp      tail    vdda sg13_lv_pmos w=2u    l=0.5u  ng=1
XMIN   drain_n  inn      tail    vdda sg13_lv_pmos w=2u    l=0.5u  ng=1

* cross-coupled pairs, small to keep the switched charge low
XMLPP  latch_p  latch_n  drain_p vdda sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMLPN  latch_n  latch_p  drain_n vdda sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMLNP  latch_p  latch_n  vssa    vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMLNN  latch_n  latch_p  vssa    vssa sg13_lv_nmos w=0.5u  l=0.13u ng=1

* precharge to vssa, 5 us available
XMRLP  latch_p  strobe_b vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMRLN  latch_n  strobe_b vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMRDP  drain_p  strobe_b vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMRDN  drain_n  strobe_b vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Latch buffers
* ------------------------------------------------------------------------------

* The buffers keep the SR latch off the latch nodes. Its state-dependent Miller
* load there acts as a hysteresis larger than 1 mV.
XMHPP  hold_p   latch_p  vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMHPN  hold_p   latch_p  vssa    vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XMHNP  hold_n   latch_n  vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMHNN  hold_n   latch_n  vssa    vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------

* minimum logic, drives one logic input
XMQP1  q        hold_n   vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMQP2  q        qb       vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMQN1  q        hold_n   q_mid   vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMQN2  q_mid    qb       vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

XMBP1  qb       hold_p   vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMBP2  qb       q        vdda    vdda sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMBN1  qb       hold_p   qb_mid  vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMBN2  qb_mid   q        vssa    vssa sg13_lv_nmos w=0.3u  l=0.13u ng=1

.ends comparator
