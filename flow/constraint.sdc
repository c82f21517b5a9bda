# ============================================================================
# constraint.sdc   row sequencer clock, ports and derate
# ============================================================================

source /opt/signoff/sdc.tcl

set clk_period        100.0
set input_max         20.0
set input_min         0.1
set output_max        10.0
set output_min        0.0
set output_load       0.010
set setup_uncertainty 0.2
set hold_uncertainty  0.05

set data_inputs       [get_ports {rst_n start}]
set controls          [get_ports {sel rst az fb tx pga_rst hr hs lr ls}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup $setup_uncertainty [get_clocks clk]
set_clock_uncertainty -hold  $hold_uncertainty  [get_clocks clk]

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# Each control drives a kit buffer and a level shifter's 2/0.45 um pull-down
# in the channel, about 10 fF with the wire to them.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_load $output_load $controls

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# Delays count from the mean clock arrival at the registers once the tree is
# built, because the block that drives rst_n and start sits on the same tree.
# The channel's buffer and level shifter take up to 6.6 ns of output_max.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max $input_max  $data_inputs
set_input_delay  {*}$outside -min $input_min  $data_inputs
set_output_delay {*}$outside -max $output_max $controls
set_output_delay {*}$outside -min $output_min $controls
