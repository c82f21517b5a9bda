Reset switch lifts fd at the smaller fd capacitance
===================================================

With the MIM capacitor gone and the reset PMOS at the least drawable
0.3/0.4 um, fd left reset 240 mV above vrst (noise bench, az_fd_v, typical,
schematic), so the column at the end of the high reset sat near 2.64 V.
Driving rstb from the vtg rail (2.7 V) halved the lift, but at 105 C the
PMOS was then off by only 0.2 V and fd lost 35 mV over the 9 us interval
of a dark row (noise bench's transient, fast_hot, schematic). A 50 ns rstb
edge from vdda helped only to about 67 mV (core rig, typical, schematic),
because what is left after the switch cuts off is overlap charge.

The reset is now a CMOS pair. The NMOS (0.3/0.45 um) is off for most of the
rst swing at vrst = 2.45 V, so what it adds is overlap charge of the
opposite sign. fd leaves reset 7 to 31 mV above vrst at every corner with
2 ns gate edges (noise bench's transient, az_fd_v, five corners,
schematic, with vrst then at 2.4 V). The PMOS keeps its
own n-well at vrst, so its drain junction has almost no bias in a dark row.
