==========================
Level shifter sizing
==========================

1. Design
=========

``spice/lvlshift.spice`` is a cross-coupled PMOS latch on vrail with two
sg13_hv_nmos pull-downs driven by in and inb, and one inverter on vrail behind
each latch node. out follows in and outb is its complement, both from vss to
vrail. In either state one pull-down and the opposite load are off, so the
shifter draws leakage only.

The pull-downs are 2/0.45 um and the loads 0.3/2 um, a W/L ratio of 30. At
1.08 V gate drive an ss pull-down at 105 C gives about 23 uA per um of width,
and a 0.3/2 um ff load at 3.6 V and -40 C gives well under that, so the latch
flips at every corner. The output inverters (1/0.45 um NMOS, 2/0.45 um PMOS)
drive the 20 fF switch gate of the testbench.

2. Results
==========

The following table lists the figures of ``benches/lvlshift.sp`` (one shifter
on vdda and one on a 2.1 V vtg rail through 1 kohm, schematic).

=============================  ==========  ========  ==========
Run                            lvl_errors  delay_ns  static_ua
=============================  ==========  ========  ==========
typical                        0           2.49      1.0e-06
slow_cold                      0           2.33      1.3e-08
slow_hot                       0           3.64      2.0e-05
fast_cold                      0           1.75      4.1e-06
fast_hot                       0           2.78      3.6e-04
slow_hot, vdd 3.6 V            0           3.64      2.4e-05
slow_cold, vdd 3.6 V           0           2.34      1.9e-08
fast_cold, vddd 1.08 V         0           1.87      4.1e-06
slow_hot, vddd 0.85 V          0           6.59      2.0e-05
=============================  ==========  ========  ==========

The last row shows the margin below the lowest logic supply.
