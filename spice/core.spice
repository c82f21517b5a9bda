* ============================================================================
* core.spice   signal path from pixel to hold bank
* ============================================================================

.subckt core vdda vss vrst vcm iref pd col pout hr hs lr ls
+ sel tx rst rstb fbb azb prst prstb hrg hrgb hsg hsgb lrg lrgb lsg lsgb

* blocks
xpix   vdda vss vrst pd col coltail sel tx rst rstb fbb azb       pixel
xbias  vdda vss iref coltail vbn vbc                              colbias
xpga   vdda vss vcm col pout vbn vbc prst prstb                   pga
xhold  vdda vss pout hr hs lr ls hrg hrgb hsg hsgb lrg lrgb lsg lsgb hold

.ends core
