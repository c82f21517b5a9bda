* ============================================================================
* rig.inc   row testbench around the channel and its sequencer
* ============================================================================

* core sits at the top level, so that its probes keep their names when the
* drawn core is simulated from its extraction.

.include $ROOT/benches/supplies.inc

vvddd  vddd   0 pwl(0 0 {tramp} {vddd})
.include $ROOT/benches/sequencer.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/channel.spice

* clock, reset and start
* Reset is held for tflush after power-up, through which the sequencer
* holds tx on with fd in reset. rst_n is low from the start, so the
* co-simulated flip-flops see no falling edge of it and take their reset on
* a clock edge. The clock runs for the first ten clocks and again from ten
* clocks before the release, gated while it is low, because its edges
* through the rest of the reset only cost run time.
vclka  clk_a   0 pulse(0 {vddd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
bclk   clk_s   0 v = (time < {10.25*tclk} || time > {tflush-9.75*tclk}) ? v(clk_a) : 0
rclk   clk_s   clk 1k
vrstn  rstn_s  0 pwl(0 0 {tflush+2.2*tclk} 0 {tflush+2.2*tclk+2n} {vddd})
rrstn  rstn_s  rst_n 1k
vstart start_s 0 pwl(0 0 {tramp} {vddd})
rstart start_s start 1k

* sequencer, switch drivers and core
xseq  vddd 0 clk rst_n start c_sel c_rst c_az c_fb c_tx c_prst c_hr c_hs c_lr c_ls sequencer
xper  vdda vddd 0 vtg c_sel c_rst c_az c_fb c_tx c_prst c_hr c_hs c_lr c_ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb periphery
xcore vdda 0 vrst vcm iref pd col pout hr hs lr ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb core
