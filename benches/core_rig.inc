* ============================================================================
* core_rig.inc   row testbench around the core, switches driven directly
* ============================================================================

* The switch gates follow the row sequencer's phase table from pulse sources
* with 2 ns edges, each through 1 kohm, so no logic runs in the transient.
* Windows are in clocks of tclk from the row start, each closed at its end.

.include $ROOT/benches/supplies.inc
.include $ROOT/spice/core.spice

.param edge   = 2n

* fd floats through most of the row, and at the channel's reltol of 1e-3 its
* level wandered by a few tenths of a mV, which the high range multiplies by
* about 45. These runs are short, so they take a tenth of that. At some
* crossed corners and mismatch samples the first lit row's transfer then stopped on
* a timestep of 2.5e-19 s. A truncation tolerance of 3 instead of 7 keeps
* the steps short enough through that edge, at 2.6 times the run time.
.option reltol=1e-4 abstol=1e-11 chgtol=1e-15 trtol=3

* select [0, 361)
vsel    sel_s   0       pulse(0 {vdd} {tstart} {edge} {edge} {361*tclk-edge} {trow})

* reset open [40, 271) and [290, 362), both polarities
vrstb1  rstb_a  0       pulse(0 {vdd} {tstart+40*tclk} {edge} {edge} {231*tclk-edge} {trow})
vrstb2  rstb_s  rstb_a  pulse(0 {vdd} {tstart+290*tclk} {edge} {edge} {72*tclk-edge} {trow})
vrst0   rst_a   0       {vdd}
vrst1   rst_b   rst_a   pulse(0 {-vdd} {tstart+40*tclk} {edge} {edge} {231*tclk-edge} {trow})
vrst2   rst_s   rst_b   pulse(0 {-vdd} {tstart+290*tclk} {edge} {edge} {72*tclk-edge} {trow})

* auto-zero closed [0, 211)
vazb0   azb_a   0       {vdd}
vazb1   azb_s   azb_a   pulse(0 {-vdd} {tstart} {edge} {edge} {211*tclk-edge} {trow})

* feedback open [50, 212)
vfbb    fbb_s   0       pulse(0 {vdd} {tstart+50*tclk} {edge} {edge} {162*tclk-edge} {trow})

* power-up flush to tflush with fd in reset, then transfer [121, 140), on
* the vtg rail
* The flush stands for the sequencer's reset, which holds tx on from
* power-up, so it rises with the vtg rail while the bench photodiode is
* still held at its pinning level.
vtxf    tx_f    0       pwl(0 0 {tramp} {vtg} {tflush} {vtg} {tflush+edge} 0)
vtx     tx_s    tx_f    pulse(0 {vtg} {tstart+121*tclk} {edge} {edge} {19*tclk-edge} {trow})

* PGA reset open [110, 212) and [260, 362)
vprst0  prst_a  0       {vdd}
vprst1  prst_b  prst_a  pulse(0 {-vdd} {tstart+110*tclk} {edge} {edge} {102*tclk-edge} {trow})
vprst2  prst_s  prst_b  pulse(0 {-vdd} {tstart+260*tclk} {edge} {edge} {102*tclk-edge} {trow})
vprstb1 prstb_a 0       pulse(0 {vdd} {tstart+110*tclk} {edge} {edge} {102*tclk-edge} {trow})
vprstb2 prstb_s prstb_a pulse(0 {vdd} {tstart+260*tclk} {edge} {edge} {102*tclk-edge} {trow})

* hold gates: hr [112, 120), hs [190, 210), lr [262, 270), ls [340, 360)
vhrg    hrg_s   0       pulse(0 {vdd} {tstart+112*tclk} {edge} {edge} {8*tclk-edge} {trow})
vhsg    hsg_s   0       pulse(0 {vdd} {tstart+190*tclk} {edge} {edge} {20*tclk-edge} {trow})
vlrg    lrg_s   0       pulse(0 {vdd} {tstart+262*tclk} {edge} {edge} {8*tclk-edge} {trow})
vlsg    lsg_s   0       pulse(0 {vdd} {tstart+340*tclk} {edge} {edge} {20*tclk-edge} {trow})
vhrgb   hrgb_s  0       pulse({vdd} 0 {tstart+112*tclk} {edge} {edge} {8*tclk-edge} {trow})
vhsgb   hsgb_s  0       pulse({vdd} 0 {tstart+190*tclk} {edge} {edge} {20*tclk-edge} {trow})
vlrgb   lrgb_s  0       pulse({vdd} 0 {tstart+262*tclk} {edge} {edge} {8*tclk-edge} {trow})
vlsgb   lsgb_s  0       pulse({vdd} 0 {tstart+340*tclk} {edge} {edge} {20*tclk-edge} {trow})

* driver impedance
rsel    sel_s   sel     1k
rrst    rst_s   rst     1k
rrstb   rstb_s  rstb    1k
razb    azb_s   azb     1k
rfbb    fbb_s   fbb     1k
rtx     tx_s    tx      1k
rprst   prst_s  prst    1k
rprstb  prstb_s prstb   1k
rhrg    hrg_s   hrg     1k
rhrgb   hrgb_s  hrgb    1k
rhsg    hsg_s   hsg     1k
rhsgb   hsgb_s  hsgb    1k
rlrg    lrg_s   lrg     1k
rlrgb   lrgb_s  lrgb    1k
rlsg    lsg_s   lsg     1k
rlsgb   lsgb_s  lsgb    1k

xcore vdda 0 vrst vcm iref pd col pout hr hs lr ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb core
