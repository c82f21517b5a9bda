* ============================================================================
* channel.spice   core with control buffers and level shifters
* ============================================================================

.subckt channel vdda vddd vss vrst vtg vcm iref pd col pout hr hs lr ls
+ c_sel c_rst c_az c_fb c_tx c_prst c_hr c_hs c_lr c_ls
xper  vdda vddd vss vtg c_sel c_rst c_az c_fb c_tx c_prst c_hr c_hs c_lr c_ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb periphery
xcore vdda vss vrst vcm iref pd col pout hr hs lr ls
+     sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb core
.ends channel

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------

.subckt periphery vdda vddd vss vtg c_sel c_rst c_az c_fb c_tx c_prst c_hr c_hs c_lr c_ls
+ sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb

* control buffers on vddd
xbsel  bsel  c_sel  vddd vss sg13g2_buf_1
xisel  isel  c_sel  vddd vss sg13g2_inv_1
xbrst  brst  c_rst  vddd vss sg13g2_buf_1
xirst  irst  c_rst  vddd vss sg13g2_inv_1
xbaz   baz   c_az   vddd vss sg13g2_buf_1
xiaz   iaz   c_az   vddd vss sg13g2_inv_1
xbfb   bfb   c_fb   vddd vss sg13g2_buf_1
xifb   ifb   c_fb   vddd vss sg13g2_inv_1
xbtx   btx   c_tx   vddd vss sg13g2_buf_1
xitx   itx   c_tx   vddd vss sg13g2_inv_1
xbprst bprst c_prst vddd vss sg13g2_buf_1
xiprst iprst c_prst vddd vss sg13g2_inv_1
xbhr   bhr   c_hr   vddd vss sg13g2_buf_1
xihr   ihr   c_hr   vddd vss sg13g2_inv_1
xbhs   bhs   c_hs   vddd vss sg13g2_buf_1
xihs   ihs   c_hs   vddd vss sg13g2_inv_1
xblr   blr   c_lr   vddd vss sg13g2_buf_1
xilr   ilr   c_lr   vddd vss sg13g2_inv_1
xbls   bls   c_ls   vddd vss sg13g2_buf_1
xils   ils   c_ls   vddd vss sg13g2_inv_1

* level shifters, transfer gate on its own rail
xlsel  vddd vdda vss bsel  isel  sel   selb  lvlshift
xlrst  vddd vdda vss brst  irst  rstl  rstb  lvlshift
xlaz   vddd vdda vss baz   iaz   az    azb   lvlshift
xlfb   vddd vdda vss bfb   ifb   fb    fbb   lvlshift
xltx   vddd vtg  vss btx   itx   tx    txb   lvlshift
xlprst vddd vdda vss bprst iprst prst  prstb lvlshift
xlhr   vddd vdda vss bhr   ihr   hrg   hrgb  lvlshift
xlhs   vddd vdda vss bhs   ihs   hsg   hsgb  lvlshift
xllr   vddd vdda vss blr   ilr   lrg   lrgb  lvlshift
xlls   vddd vdda vss bls   ils   lsg   lsgb  lvlshift

* reset NMOS gate, from rstb
* The shifter's rising output is its fast edge, from the latch node that
* its pull-down drives, and its falling output follows through the weak
* load. The reset pair gives back the PMOS's injection only when the NMOS's
* gate falls as the PMOS's rises, so rst follows rstb through one inverter
* and both leave the reset on rstb's fast edge. The shifter's own rst output
* (rstl) drives nothing.
xrstn  rst   rstb   vss    vss    sg13_hv_nmos w=4u   l=0.45u    $ pulls rst down within a tenth of a ns of rstb's rise
xrstp  rst   rstb   vdda   vdda   sg13_hv_pmos w=1u   l=0.45u    $ closes the reset, an edge that is not timed

* estimated wire loads on the switch gates
xwsel  sel  vss cparasitic c=10f                             $ gate line of a few um
xwrst  rst  vss cparasitic c=10f                             $ gate line of a few um
xwrstb rstb vss cparasitic c=10f                             $ gate line of a few um
xwazb  azb  vss cparasitic c=10f                             $ gate line of a few um
xwfbb  fbb  vss cparasitic c=10f                             $ gate line of a few um
xwtx   tx   vss cparasitic c=10f                             $ gate line of a few um
.ends periphery
