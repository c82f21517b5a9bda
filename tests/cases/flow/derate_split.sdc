###############################################################################
# Created by write_sdc
###############################################################################
current_design row_sequencer
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -net_delay -early 0.9700
set_timing_derate -cell_delay -late -clock 1.0800
set_timing_derate -cell_delay -late -data 1.0500
set_timing_derate -cell_check -late 1.0200
set_timing_derate -net_delay -late 1.0300
set_timing_derate -cell_delay -early 0.9000 [get_cells {az$_DFF_PN0_}]
set_timing_derate -cell_delay -late 1.1000 [get_lib_cells {sg13g2_stdcell_slow_1p08V_125C/sg13g2_buf_1}]
