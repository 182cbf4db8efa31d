Wastherm comparator: input offset from a slow ramp under a running strobe

* ==============================================================================
* comparator_offset.sp  Comparator trip point on a slow input ramp
* ==============================================================================

* inp ramps through vcm by 0.5 mV for every strobe period of 1 us, from
* -20 mV at the first strobe to +20 mV at the 81st
* vcm of the front end, 0.47 to 0.50 V over tt, ss_cold and ff_hot
.param vcm      = 0.49
.param span     = 20m
.param period   = 1u
.param first    = 1u
.param ramp_end = {first + 80 * period}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdda   vdda 0 {vdd}
Vssa   vssa 0 0
Vdrv   vdrv 0 {vdd}

* ------------------------------------------------------------------------------
* Strobe through a kit inverter
* ------------------------------------------------------------------------------

* high for the first half of each period, edges of 5 ns
Vclk   clk_n 0 pulse({vdd} 0 {first} 5n 5n {period / 2 - 5n} {period})
XMDP   strobe clk_n vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDN   strobe clk_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Inputs through source resistance
* ------------------------------------------------------------------------------

Vramp  ramp 0 pwl(0 {vcm - span} {first} {vcm - span} {ramp_end} {vcm + span})
Vref   ref  0 {vcm}
XRP    ramp inp vssa rppd w=0.5u l=40u b=0
XRN    ref  inn vssa rppd w=0.5u l=40u b=0
XCP    inp  vssa cap_cmim w=5u l=5u
XCN    inn  vssa cap_cmim w=5u l=5u

* ------------------------------------------------------------------------------
* Unit under test and its logic load
* ------------------------------------------------------------------------------

XDUT   vdda vssa inp inn strobe q qb comparator
XMLP   load q vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
XMLN   load q vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
XCQB   qb vssa cap_cmim w=2u l=2u

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.save v(strobe) v(q) v(ramp) v(ref)
* The solver's breakpoints at the strobe edges resolve the decision, so the
* step is limited to 20 ns only between them. At the default charge
* tolerance some samples stall where the strobe falls, and 0.1 fC runs them.
.option chgtol=1e-16
.tran 1n {ramp_end + period} 0 20n

* The first strobe at -20 mV sets q low from any power-up state. The first
* decision for inp above inn gives the trip point, half a step (0.25 mV) below the
* input at that strobe.
.meas tran t_trip    when v(q)={vdd/2} rise=1 from={first + period}
.meas tran input_v   find par('v(ramp) - v(ref)') when v(q)={vdd/2} rise=1 from={first + period}
.meas tran offset_mv param='(input_v - 0.25m) * 1000'

.end
