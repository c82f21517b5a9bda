==========
Hold bank
==========

1. Design
=========

``spice/hold.spice`` holds four samples of the PGA output (hr, hs, lr, ls).
Each cell is a 1 pF cap_cmim (25.77 um square, bottom plate on vss) behind a
CMOS transmission gate from in. The switch is tracking while its gate is high
and its gateb low, and the sample is taken on the falling edge of the gate.

The NMOS is 0.5/1 um and the PMOS 1/0.5 um. The NMOS passes the low held
levels and the PMOS the high ones, and the on resistance of either leaves a
time constant of a few ns with 1 pF. Their sizes are set by droop and
pedestal rather than by settling.

The ports of ``hold`` are listed in the following table.

==================  ======  ================================================
Port                Dir     Use
==================  ======  ================================================
vdda                supply  analog supply, switch gate high level
vss                 supply  ground, capacitor bottom plates
in                  in      PGA output
hr, hs, lr, ls      out     held samples, 0.3 to 2.8 V
hrg, hsg, lrg, lsg  in      NMOS gates, high while tracking
hrgb, hsgb, ...     in      PMOS gates, low while tracking
==================  ======  ================================================

2. Results
==========

``benches/hold_droop.sp`` drives the column through 300 kohm and 1 pF and the
gates through 2 kohm with 5 ns edges. hr samples the reset level at 2 us, hs
2.8 V at 5 us, lr 0.3 V at 10 us and ls 2.8 V at 14.5 us. The PGA output then
sits at 2.8 V, so lr holds with 2.5 V across its open switch. Droop is the
change over the 30 us after each sample, and pedestal the held level 0.2 us
after the edge against the output just before it. The worst of the four is
given in the following table (schematic). The project's limit on droop is
1 mV at fast_hot.

=========  ==========  =============
Corner     Droop (mV)  Pedestal (mV)
=========  ==========  =============
typical    0.002       2.5
slow_cold  0.000       2.2
slow_hot   0.033       2.1
fast_cold  0.030       3.4
fast_hot   0.349       3.3
=========  ==========  =============

The worst droop is always lr, the 0.3 V level, through the NMOS subthreshold
current from in. The pedestal depends on the held level (about -2.5 mV at
0.3 V and +2.5 mV at 2.8 V at typical), so it appears as a gain error of about
0.2% in each range's difference.
