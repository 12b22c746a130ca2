# ============================================================================
# ocast_ctrl.sdc          Controller timing constraints
# ============================================================================

current_design ocast_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 100.0

create_clock -name clk1 -period $clk_period [get_ports clk1]
set_clock_uncertainty -setup 0.20 [get_clocks clk1]
set_clock_uncertainty -hold  0.05 [get_clocks clk1]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator is strobed once both delayed clocks are low, so dout
# changes 40 to 85 ns after the rising edge over the 40 to 60 % duty range.
set_input_delay -clock clk1 -max 85.0 [get_ports dout]
set_input_delay -clock clk1 -min 40.0 [get_ports dout]

# start and rst_n come from the host without a relation to clk1. start
# enters a synchroniser, and right after reset every register but the first
# stage has its reset value as its next value, so a release near an edge
# changes nothing. Both keep a bound on their wire and no hold check.
set_input_delay -clock clk1 0.0 [get_ports {start rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {start rst_n}]
set_false_path -hold -from [get_ports {start rst_n}]

# Power-down and reset go to the analog buffers, ready and count to the
# host, which reads them at least one clock later.
set_output_delay -clock clk1 -max 20.0 [all_outputs]
set_output_delay -clock clk1 -min  0.0 [all_outputs]
