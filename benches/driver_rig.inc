* ============================================================================
* driver_rig.inc   row testbench around the core and its switch drivers
* ============================================================================

* The row sequencer's phase table at the logic level, each control from a
* pulse source on vddd with the 1 ns edges of the sequencer's output bridge,
* through the channel's kit buffers and level shifters to the switch gates.
* The switch edges are the channel's, with no co-simulated logic in the
* transient. Windows are in clocks of tclk from the row start, each closed at
* its end; the power-up reset holds rst and tx on until the first row starts,
* as the sequencer does.

.include $ROOT/benches/supplies.inc
.include $ROOT/spice/core.spice
.include $ROOT/spice/channel.spice

.param ledge = 1n

* fd floats through most of the row; the run takes the core rig's tolerances
* for the same reason (benches/core_rig.inc).
.option reltol=1e-4 abstol=1e-11 chgtol=1e-15 trtol=3

vvddd   vddd    0       pwl(0 0 {tramp} {vddd})

* select [0, 361)
vcsel   c_sel   0       pulse(0 {vddd} {tstart} {ledge} {ledge} {361*tclk-ledge} {trow})

* reset on except [40, 271) and [290, 362), and through the power-up reset
vcrst0  crst_a  0       pwl(0 0 {tramp} {vddd})
vcrst1  crst_b  crst_a  pulse(0 {-vddd} {tstart+40*tclk} {ledge} {ledge} {231*tclk-ledge} {trow})
vcrst2  c_rst   crst_b  pulse(0 {-vddd} {tstart+290*tclk} {ledge} {ledge} {72*tclk-ledge} {trow})

* auto-zero [0, 211)
vcaz    c_az    0       pulse(0 {vddd} {tstart} {ledge} {ledge} {211*tclk-ledge} {trow})

* feedback on except [50, 212)
vcfb0   cfb_a   0       pwl(0 0 {tramp} {vddd})
vcfb1   c_fb    cfb_a   pulse(0 {-vddd} {tstart+50*tclk} {ledge} {ledge} {162*tclk-ledge} {trow})

* transfer through the power-up reset, then [121, 140)
vctxf   ctx_f   0       pwl(0 0 {tramp} {vddd} {tstart} {vddd} {tstart+ledge} 0)
vctx    c_tx    ctx_f   pulse(0 {vddd} {tstart+121*tclk} {ledge} {ledge} {19*tclk-ledge} {trow})

* PGA reset on except [110, 212) and [260, 362)
vcprst0 cprst_a 0       pwl(0 0 {tramp} {vddd})
vcprst1 cprst_b cprst_a pulse(0 {-vddd} {tstart+110*tclk} {ledge} {ledge} {102*tclk-ledge} {trow})
vcprst2 c_prst  cprst_b pulse(0 {-vddd} {tstart+260*tclk} {ledge} {ledge} {102*tclk-ledge} {trow})

* hold gates: hr [112, 120), hs [190, 210), lr [262, 270), ls [340, 360)
vchr    c_hr    0       pulse(0 {vddd} {tstart+112*tclk} {ledge} {ledge} {8*tclk-ledge} {trow})
vchs    c_hs    0       pulse(0 {vddd} {tstart+190*tclk} {ledge} {ledge} {20*tclk-ledge} {trow})
vclr    c_lr    0       pulse(0 {vddd} {tstart+262*tclk} {ledge} {ledge} {8*tclk-ledge} {trow})
vcls    c_ls    0       pulse(0 {vddd} {tstart+340*tclk} {ledge} {ledge} {20*tclk-ledge} {trow})

* switch drivers and core
xper  vdda vddd 0 vtg c_sel c_rst c_az c_fb c_tx c_prst c_hr c_hs c_lr c_ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb periphery
xcore vdda 0 vrst vcm iref pd col pout hr hs lr ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb core
