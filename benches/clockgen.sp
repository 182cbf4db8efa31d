clockgen non-overlap, strobe timing and supply current
* ==============================================================================
* clockgen.sp  Phase timing and supply current of the clock generator
* ==============================================================================

* every output carries about 20 fF of switch gates and wiring (cap_cmim 3.65 um square)
.param cside = 3.65u

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdda   vdda 0 {vdd}
Vssa   vssa 0 0
Vdrv   vdrv 0 {vdd}

* ------------------------------------------------------------------------------
* Clock, select and reset
* ------------------------------------------------------------------------------

* 100 kHz clock with 5 ns edges through 10 kohm, low first (phase 1)
Vclk   clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
XRCK   clk_src clk vssa rppd w=0.5u l=20u b=0

* controller drivers: sel toggles and rst falls 5 ns after rising clk edges
Vsel   sel_n 0 pwl(0 {vdd} 5.005u {vdd} 5.007u 0 15.005u 0 15.007u {vdd} 25.005u {vdd}
+ 25.007u 0 35.005u 0 35.007u {vdd})
Vrst   rst_n 0 pwl(0 0 15.005u 0 15.007u {vdd})
XMSLP  sel sel_n vdrv vdrv sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSLN  sel sel_n vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XMRSP  rst rst_n vdrv vdrv sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRSN  rst rst_n vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Unit under test and loads
* ------------------------------------------------------------------------------

XDUT   vdda vssa clk sel rst strobe s1 s1_b s1d s1d_b s2a s2a_b s2v s2v_b s2d s2d_b
+ rs rs_b clockgen

XL1    s1     vssa cap_cmim w={cside} l={cside}
XL2    s1_b   vssa cap_cmim w={cside} l={cside}
XL3    s1d    vssa cap_cmim w={cside} l={cside}
XL4    s1d_b  vssa cap_cmim w={cside} l={cside}
XL5    s2a    vssa cap_cmim w={cside} l={cside}
XL6    s2a_b  vssa cap_cmim w={cside} l={cside}
XL7    s2v    vssa cap_cmim w={cside} l={cside}
XL8    s2v_b  vssa cap_cmim w={cside} l={cside}
XL9    s2d    vssa cap_cmim w={cside} l={cside}
XL10   s2d_b  vssa cap_cmim w={cside} l={cside}
XL11   rs     vssa cap_cmim w={cside} l={cside}
XL12   rs_b   vssa cap_cmim w={cside} l={cside}
XL13   strobe vssa cap_cmim w={cside} l={cside}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.save v(clk) v(strobe) v(s1) v(s1_b) v(s1d) v(s1d_b) v(s2a) v(s2a_b) v(s2v) v(s2v_b)
+ v(s2d) v(s2d_b) v(rs) i(Vdda)
.tran 1n 40u

.param mid = {vdd/2}

* rising edge at 15 us (sel = 0, s2a closes), phase 1 opens then phase 2 closes
.meas tran r1_clk   when v(clk)={mid}    rise=1 from=14.9u
.meas tran r1_s1    when v(s1)={mid}     fall=1 from=14.9u
.meas tran r1_s1b   when v(s1_b)={mid}   rise=1 from=14.9u
.meas tran r1_s1d   when v(s1d)={mid}    fall=1 from=14.9u
.meas tran r1_s1db  when v(s1d_b)={mid}  rise=1 from=14.9u
.meas tran r1_s2    when v(s2a)={mid}    rise=1 from=14.9u
.meas tran r1_s2b   when v(s2a_b)={mid}  fall=1 from=14.9u
.meas tran r1_s2d   when v(s2d)={mid}    rise=1 from=14.9u
.meas tran r1_s2db  when v(s2d_b)={mid}  fall=1 from=14.9u
.meas tran r1_stb   when v(strobe)={mid} fall=1 from=14.9u

* falling edge at 20 us, phase 2 opens then phase 1 closes
.meas tran f1_clk   when v(clk)={mid}    fall=1 from=19.9u
.meas tran f1_s2    when v(s2a)={mid}    fall=1 from=19.9u
.meas tran f1_s2b   when v(s2a_b)={mid}  rise=1 from=19.9u
.meas tran f1_s2d   when v(s2d)={mid}    fall=1 from=19.9u
.meas tran f1_s2db  when v(s2d_b)={mid}  rise=1 from=19.9u
.meas tran f1_s1    when v(s1)={mid}     rise=1 from=19.9u
.meas tran f1_s1b   when v(s1_b)={mid}   fall=1 from=19.9u
.meas tran f1_s1d   when v(s1d)={mid}    rise=1 from=19.9u
.meas tran f1_s1db  when v(s1d_b)={mid}  fall=1 from=19.9u
.meas tran f1_stb   when v(strobe)={mid} rise=1 from=19.9u

* rising edge at 25 us (sel = 1, s2v closes)
.meas tran r2_clk   when v(clk)={mid}    rise=1 from=24.9u
.meas tran r2_s1    when v(s1)={mid}     fall=1 from=24.9u
.meas tran r2_s1b   when v(s1_b)={mid}   rise=1 from=24.9u
.meas tran r2_s1d   when v(s1d)={mid}    fall=1 from=24.9u
.meas tran r2_s1db  when v(s1d_b)={mid}  rise=1 from=24.9u
.meas tran r2_s2    when v(s2v)={mid}    rise=1 from=24.9u
.meas tran r2_s2b   when v(s2v_b)={mid}  fall=1 from=24.9u
.meas tran r2_s2d   when v(s2d)={mid}    rise=1 from=24.9u
.meas tran r2_s2db  when v(s2d_b)={mid}  fall=1 from=24.9u
.meas tran r2_stb   when v(strobe)={mid} fall=1 from=24.9u

* falling edge at 30 us
.meas tran f2_clk   when v(clk)={mid}    fall=1 from=29.9u
.meas tran f2_s2    when v(s2v)={mid}    fall=1 from=29.9u
.meas tran f2_s2b   when v(s2v_b)={mid}  rise=1 from=29.9u
.meas tran f2_s2d   when v(s2d)={mid}    fall=1 from=29.9u
.meas tran f2_s2db  when v(s2d_b)={mid}  rise=1 from=29.9u
.meas tran f2_s1    when v(s1)={mid}     rise=1 from=29.9u
.meas tran f2_s1b   when v(s1_b)={mid}   fall=1 from=29.9u
.meas tran f2_s1d   when v(s1d)={mid}    rise=1 from=29.9u
.meas tran f2_s1db  when v(s1d_b)={mid}  fall=1 from=29.9u
.meas tran f2_stb   when v(strobe)={mid} rise=1 from=29.9u

* last opening and first closing at each edge
.meas tran r1_open  param='max(max(r1_s1, r1_s1b), max(r1_s1d, r1_s1db))'
.meas tran r1_close param='min(min(r1_s2, r1_s2b), min(r1_s2d, r1_s2db))'
.meas tran f1_open  param='max(max(f1_s2, f1_s2b), max(f1_s2d, f1_s2db))'
.meas tran f1_close param='min(min(f1_s1, f1_s1b), min(f1_s1d, f1_s1db))'
.meas tran r2_open  param='max(max(r2_s1, r2_s1b), max(r2_s1d, r2_s1db))'
.meas tran r2_close param='min(min(r2_s2, r2_s2b), min(r2_s2d, r2_s2db))'
.meas tran f2_open  param='max(max(f2_s2, f2_s2b), max(f2_s2d, f2_s2db))'
.meas tran f2_close param='min(min(f2_s1, f2_s1b), min(f2_s1d, f2_s1db))'

.meas tran nonoverlap_ns param='1e9*min(min(r1_close-r1_open, f1_close-f1_open),
+ min(r2_close-r2_open, f2_close-f2_open))'

* top plates open before bottom plates
.meas tran top_first_ns param='1e9*min(min(min(r1_s1d, r1_s1db)-max(r1_s1, r1_s1b),
+ min(f1_s2d, f1_s2db)-max(f1_s2, f1_s2b)), min(min(r2_s1d, r2_s1db)-max(r2_s1, r2_s1b),
+ min(f2_s2d, f2_s2db)-max(f2_s2, f2_s2b)))'

* strobe rises after phase 2 has opened and falls before phase 2 closes
.meas tran strobe_delay_ns param='1e9*max(f1_stb-f1_clk, f2_stb-f2_clk)'
.meas tran strobe_after_open_ns param='1e9*min(f1_stb-f1_open, f2_stb-f2_open)'
.meas tran strobe_fall_ns param='1e9*max(r1_stb-r1_clk, r2_stb-r2_clk)'
.meas tran strobe_before_close_ns param='1e9*min(r1_close-r1_stb, r2_close-r2_stb)'

* the unselected transfer switch stays open through its phase 2
.meas tran s2v_idle max v(s2v) from=14u to=21u
.meas tran s2a_idle max v(s2a) from=24u to=31u
.meas tran select_ok param='(s2v_idle < 0.1*vdd) && (s2a_idle < 0.1*vdd)'

* reset follows rst
.meas tran rs_high find v(rs) at=14u
.meas tran rs_low  find v(rs) at=16u
.meas tran reset_ok param='(rs_high > 0.9*vdd) && (rs_low < 0.1*vdd)'
.meas tran logic_ok param='select_ok && reset_ok && (strobe_before_close_ns > 0) && (strobe_after_open_ns > 0)'

* mean supply current over two cycles
.meas tran charge integ i(Vdda) from=20u to=40u
.meas tran idd_ua param='-charge/20u*1e6'

.end
