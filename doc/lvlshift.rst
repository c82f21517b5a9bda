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

The two outputs are not simultaneous. The rising one comes from the latch
node that a pull-down drives, and the falling one follows the other node,
which the weak load pulls up: on the reset shifter rstb rose in 0.16 to
0.47 ns and its own rst output fell 1.1 to 2.6 ns later (reset_release
bench with that output on the reset NMOS, signoff sim of
signoff/channel.toml and signoff/crossed.toml at their eleven corners and
both logic supplies, extracted core; no row reads it, so CI does not run
it). Only the pixel's reset pair needs its two gates to move
together, so the channel's periphery (``spice/channel.spice``) drives the
reset NMOS's gate from rstb through one inverter (4/0.45 um NMOS, 1/0.45 um
PMOS) and leaves the reset shifter's out unconnected. rst then falls 0.02
to 0.07 ns after rstb rises, both at half the rail (same bench and runs),
and fd leaves reset 54 mV below to 2 mV above vrst (failure note "Reset
edges from the level shifter").

2. Results
==========

The following table lists the figures of ``benches/lvlshift.sp`` (one shifter
on vdda and one on a 2.1 V vtg rail through 1 kohm, schematic). The five
corners at 1.08 V logic come from the clean-clone CI run (signoff run of
signoff/channel.toml), the other rows from ``signoff sim
signoff/channel.toml lvlshift`` with ``--corner`` and ``--at`` as named.
The delay is the worst edge of both shifters. It rose from 3.64 to
4.91 ns at slow_hot when vtg went from 2.7 to 2.1 V, so the shifter on the
vtg rail sets it.

=============================  ==========  ========  ==========
Run                            lvl_errors  delay_ns  static_ua
=============================  ==========  ========  ==========
typical, vddd 1.08 V           0           3.59      9.6e-07
slow_cold, vddd 1.08 V         0           3.19      1.3e-08
slow_hot, vddd 1.08 V          0           4.91      2.0e-05
fast_cold, vddd 1.08 V         0           2.52      4.1e-06
fast_hot, vddd 1.08 V          0           4.04      3.6e-04
slow_hot, vdd 3.6 V            0           4.91      2.4e-05
slow_cold, vdd 3.6 V           0           3.19      1.9e-08
slow_hot, vddd 0.85 V          0           6.60      2.0e-05
=============================  ==========  ========  ==========

The last row shows the margin below the lowest logic supply.
