###############################################################################
# Created by write_sdc
###############################################################################
current_design row_sequencer
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {rst_n}]
set_input_delay 20.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {rst_n}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {start}]
set_input_delay 20.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {start}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {az}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {az}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {fb}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {fb}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {hr}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {hr}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {hs}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {hs}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {lr}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {lr}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {ls}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {ls}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {pga_rst}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {pga_rst}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {rst}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {rst}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {sel}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {sel}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {tx}]
set_output_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {count[5]$_DFF_PN0_/CLK}] [get_ports {tx}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {az}]
set_load -pin_load 0.0100 [get_ports {fb}]
set_load -pin_load 0.0100 [get_ports {hr}]
set_load -pin_load 0.0100 [get_ports {hs}]
set_load -pin_load 0.0100 [get_ports {lr}]
set_load -pin_load 0.0100 [get_ports {ls}]
set_load -pin_load 0.0100 [get_ports {pga_rst}]
set_load -pin_load 0.0100 [get_ports {rst}]
set_load -pin_load 0.0100 [get_ports {sel}]
set_load -pin_load 0.0100 [get_ports {tx}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {start}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
