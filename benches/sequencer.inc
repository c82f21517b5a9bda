* ============================================================================
* sequencer.inc   row sequencer co-simulated through d_cosim
* ============================================================================

.subckt sequencer vddd vss clk rst_n start sel rst az fb tx prst hr hs lr ls

* ----------------------------------------------------------------------------
* Input buffers on vddd
* ----------------------------------------------------------------------------

xbuf_clk    clk_buf    clk    vddd  vss  sg13g2_buf_1
xbuf_rst_n  rst_n_buf  rst_n  vddd  vss  sg13g2_buf_1
xbuf_start  start_buf  start  vddd  vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* d_cosim lists each vector from its most significant bit, so the nodes
* run in the order of {start, rst_n, clk} and {ls, ..., sel}.
abridge_in  [start_buf rst_n_buf clk_buf] [start_d rst_n_d clk_d] sequencer_adc
acosim      [start_d rst_n_d clk_d]
+           [ls_d lr_d hs_d hr_d prst_d tx_d fb_d az_d rst_d sel_d] sequencer_logic
abridge_out [ls_d lr_d hs_d hr_d prst_d tx_d fb_d az_d rst_d sel_d]
+           [ls lr hs hr prst tx fb az rst sel] sequencer_dac

.model sequencer_adc   adc_bridge (in_low={vddd/2} in_high={vddd/2})
.model sequencer_logic d_cosim    (simulation="$ROOT/build/cosim/sequencer_cosim.so")
.model sequencer_dac   dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2}
+                                  t_rise=1n t_fall=1n)

.ends sequencer
