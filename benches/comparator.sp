comparator decision time at 1 mV, both signs
* ==============================================================================
* comparator.sp  Decision time and polarity of the comparator
* ==============================================================================

* vcm of the front end, 0.47 to 0.50 V over tt, ss_cold and ff_hot
.param vcm   = 0.49
.param half  = 0.5m
.param preset = 20m

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdda   vdda 0 {vdd}
Vssa   vssa 0 0
Vdrv   vdrv 0 {vdd}

* ------------------------------------------------------------------------------
* Strobe through a kit inverter
* ------------------------------------------------------------------------------

* low 2 us, high 5 us, low 5 us, high 5 us, low 3 us
Vclk   clk_n 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 7u 0 7.005u {vdd} 12u {vdd} 12.005u 0 17u 0 17.005u {vdd})
XMDP   strobe clk_n vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDN   strobe clk_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Inputs through source resistance
* ------------------------------------------------------------------------------

* The first evaluation presets each SR latch with 20 mV of the opposite sign,
* because the operating point leaves it metastable. The second evaluation at
* 1 mV must then flip q in both units.
Vup    up   0 pwl(0 {vcm-preset} 9.5u {vcm-preset} 9.6u {vcm+half})
Vdown  down 0 pwl(0 {vcm+preset} 9.5u {vcm+preset} 9.6u {vcm-half})
Vref   ref  0 {vcm}

XRRU   up   inp_rise vssa rppd w=0.5u l=40u b=0
XRRR   ref  inn_rise vssa rppd w=0.5u l=40u b=0
XRFD   down inp_fall vssa rppd w=0.5u l=40u b=0
XRFR   ref  inn_fall vssa rppd w=0.5u l=40u b=0
XCRU   inp_rise vssa cap_cmim w=5u l=5u
XCRR   inn_rise vssa cap_cmim w=5u l=5u
XCFD   inp_fall vssa cap_cmim w=5u l=5u
XCFR   inn_fall vssa cap_cmim w=5u l=5u

* ------------------------------------------------------------------------------
* Units under test
* ------------------------------------------------------------------------------

XRISE  vdda vssa inp_rise inn_rise strobe q_rise qb_rise comparator
XFALL  vdda vssa inp_fall inn_fall strobe q_fall qb_fall comparator

* logic input loads
XMLRP  load_rise q_rise vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMLRN  load_rise q_rise vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XMLFP  load_fall q_fall vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMLFN  load_fall q_fall vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XCQR   qb_rise vssa cap_cmim w=2u l=2u
XCQF   qb_fall vssa cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.save v(strobe) v(q_rise) v(q_fall) i(Vdda)
.tran 1n 20u

.meas tran t_strobe when v(strobe)={vdd/2} rise=2
.meas tran t_rise   when v(q_rise)={0.9*vdd} rise=1 from=12u
.meas tran t_fall   when v(q_fall)={0.1*vdd} fall=1 from=12u
.meas tran rise_ns  param='(t_rise-t_strobe)*1e9'
.meas tran fall_ns  param='(t_fall-t_strobe)*1e9'
.meas tran decision_ns param='max(rise_ns, fall_ns)'

* polarity in the first evaluation, and held through the second precharge
.meas tran q_rise_first find v(q_rise) at=6.9u
.meas tran q_fall_first find v(q_fall) at=6.9u
.meas tran q_rise_held  find v(q_rise) at=19.9u
.meas tran q_fall_held  find v(q_fall) at=19.9u
.meas tran q_high_ok param='(q_rise_held > 0.9*vdd) && (q_fall_first > 0.9*vdd)'
.meas tran q_low_ok  param='(q_fall_held < 0.1*vdd) && (q_rise_first < 0.1*vdd)'
.meas tran polarity_ok param='q_high_ok && q_low_ok'

* mean supply current of one unit over the second cycle, so that the power-up
* state of the SR latches is left out
.meas tran charge integ i(Vdda) from=7u to=17u
.meas tran idd_ua param='-charge/10u/2*1e6'

.end
