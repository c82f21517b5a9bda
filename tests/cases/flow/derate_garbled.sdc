current_design row_sequencer
set_timing_derate -early 0.95.00
set_timing_derate -late 1.0500
