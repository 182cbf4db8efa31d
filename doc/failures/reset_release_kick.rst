=============================================
Integrator reset released inside a kick
=============================================

1. Failure
==========

Sixteen-cycle conversions read at the end of each phase 1 started 1.1 mV (tt, 0 °C) to 3.1 mV (ff_hot, 0 °C) above the model, from the first transfer on, while later transfers agreed with the model within hundredths of a mV. The offset stood whether the reset was a transmission gate, a lone NMOS or a lone NMOS with a dummy.

2. Cause
========

The strobe followed s1 and fell within 2 ns of the rising clk edge, and the comparator's precharge then kicked out, inn and vcm by up to 33 mV. The controller lowers int_rst on the same edge, and the reset opened about 8 ns later, in the middle of that kick. The OTA's input pair was then off its balance, and as it returned, the charge on the large gate capacitance of its input device (8 µm by 2 µm, about as large as C_int) came out of C_int. With the comparator's vcm input held by an ideal source for a hand run, the kick was smaller but the offset remained, because out is kicked as well.

3. Fix
======

The strobe follows s1d, the bottom-plate phase, and falls 14 to 33 ns after the clk edge, after the reset has opened on a quiet integrator (clockgen bench, all rows met at tt, ss_cold and ff_hot). The first transfer at ff_hot and 0 °C then lies 0.19 mV from the model. The reset is a lone NMOS, whose channel charge a dummy of half its width on the summing node takes back. The dummy's gate comes from an inverter on rs inside the front end, so that it closes after the switch has opened.
