* =============================================================================
* wastherm.sp  Top level of the Wastherm sensor
* =============================================================================

* -----------------------------------------------------------------------------
* Logic driver on vddd
* -----------------------------------------------------------------------------

.subckt logic_driver vddd vssa in out
XMN1 mid in  vssa vssa sg13_lv_nmos w=0.5u l=0.13u   $ first stage, light load on the bridge
XMP1 mid in  vddd vddd sg13_lv_pmos w=1u   l=0.13u
XMN2 out mid vssa vssa sg13_lv_nmos w=1u   l=0.13u   $ drives the clock generator's gate input
XMP2 out mid vddd vddd sg13_lv_pmos w=2u   l=0.13u
.ends logic_driver

* -----------------------------------------------------------------------------
* Sensor
* -----------------------------------------------------------------------------

.subckt wastherm vdda vssa vddd clk rst_n start
+ count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done busy

* Analog blocks
XCORE  vdda vssa vbe dvbe vbp vcp ibias ptat_core
XOTA   vdda vssa vbp vcp ibias vcm inn out ota
XFRONT vdda vssa vbp vbe dvbe inn out vcm s1 s1d s1d_b s2a s2v s2d s2d_b rs sc_frontend
XCMP   vdda vssa out vcm strobe q qb comparator
XCLK   vdda vssa clk sel_drive rst_drive strobe s1 s1_b s1d s1d_b s2a s2a_b s2v s2v_b s2d s2d_b rs rs_b
+ clockgen

* Controller
* The .model of wastherm_ctrl_cosim names the compiled controller, and is
* given by the deck that simulates this level.
Ain   [clk rst_n start q] [clk_d rst_n_d start_d cmp_d] bridge_in
Actrl [clk_d rst_n_d start_d cmp_d]
+     [sel_d int_rst_d done_d busy_d c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] wastherm_ctrl_cosim
Aout  [sel_d int_rst_d] [sel_logic rst_logic] bridge_out
Apins [done_d busy_d c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+     [done busy count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] bridge_out
XDSEL vddd vssa sel_logic sel_drive logic_driver
XDRST vddd vssa rst_logic rst_drive logic_driver

.model bridge_in  adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n

* Wire loads
* Estimated for a floorplan of about 150 um by 150 um at 0.1 fF/um: analog
* nets that cross it 5 fF, phase nets 3 fF, nets between neighbours 2 fF.
* The summing node, vcm, the OTA output, the phase lines, the strobe and q
* carry the extracted wiring of the drawn front end, OTA and comparator
* instead, and their runs between blocks are left out until the macro is
* assembled.
XW1  vbe    vssa cparasitic c=5f
XW2  dvbe   vssa cparasitic c=5f
XW3  vbp    vssa cparasitic c=5f
XW4  vcp    vssa cparasitic c=5f
XW5  ibias  vssa cparasitic c=5f
XW23 sel_drive vssa cparasitic c=3f
XW24 rst_drive vssa cparasitic c=3f
XW25 clk    vssa cparasitic c=5f

.ends wastherm
