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

* estimated wire loads, removed once the core is drawn
xwcol   col     vss cparasitic c=40f                         $ column run from pixel to PGA
xwtail  coltail vss cparasitic c=15f                         $ short run to the bias block
xwvbn   vbn     vss cparasitic c=20f                         $ bias line to the PGA sources
xwvbc   vbc     vss cparasitic c=20f                         $ bias line to the PGA cascodes
xwpout  pout    vss cparasitic c=25f                         $ PGA output to the hold bank
xwhr    hr      vss cparasitic c=10f                         $ held node to its pad
xwhs    hs      vss cparasitic c=10f                         $ held node to its pad
xwlr    lr      vss cparasitic c=10f                         $ held node to its pad
xwls    ls      vss cparasitic c=10f                         $ held node to its pad
.ends core
