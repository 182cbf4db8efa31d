# ==============================================================================
# constraint.sdc  Clock, ports and derates of the controller
# ==============================================================================

current_design wastherm_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 10000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# cmp comes from the comparator strobed at the falling clk edge, so it settles
# half a period plus the 500 ns decision limit after the launching edge.
set_input_delay  -clock clk -max [expr {0.55 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.0                     $inputs
set_output_delay -clock clk -max [expr {0.20 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0                     $outputs

# sel and int_rst feed the clock generator, which closes the phase-2 switches
# one non-overlap after the rising clk edge, so both must settle within it.
# The shortest non-overlap is 105 ns (clockgen_nonoverlap at ff_hot, CI
# sign-off run of 2026-12-26, schematic), which leaves them the period less
# 105 ns of output delay. The non-overlap counts from the bottom-plate
# switches opening, at least 13.9 ns after the edge (clockgen_bottom_plate in
# the same run), which covers the select inverters inside the clock generator.
set clockgen_window 105.0
set_output_delay -clock clk -max [expr {$clk_period - $clockgen_window}] [get_ports {sel int_rst}]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
