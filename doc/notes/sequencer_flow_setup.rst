Sequencer through the stock flow
================================

Three settings of the stock OpenROAD flow failed on the sequencer's first
runs (flow/run.py, ihp-sg13g2, sg13g2_stdcell).

- Yosys's own Verilog reader stopped with a syntax error in the decode
  function in_window of rtl/row_sequencer.sv. SYNTH_HDL_FRONTEND = slang
  reads it.
- A core area of 20 20 120 120 um was snapped to the rows that fit,
  leaving 99.8 by 94.5 um, under the 100 um that the power ring needs
  (IFP-0028). The die and core corners now sit on the 0.48 by 3.78 um
  site grid, for a core of 100.3 by 102.1 um.
- The platform takes the clock period for synthesis from the SDC by
  pattern, and with the period given as a variable it read 0. The SDC now
  sets clk_period on a line of its own before create_clock.

Two clean runs then printed the same figures: setup slack 77.5 ns at the
slow corner, hold slack 0.106 ns at the fast corner, a derate of 5 % read
back from the timed SDC, and no routing or DRC violation. The kit's
whole-chip density and coverage rules report 13 items on the 141 by 147 um
block, which the script prints as density_items and leaves out of the
violation count.
