Floating nodes drooped by gmin
==============================

In the transfer run at typical the floating fd fell by about 2 mV/us in every
phase with the reset switch open, and pd by 0.4 mV/us, which moved the open
column by 60 mV/us. The device leakages at these nodes are a few fA, so the
droop came from the simulator's default gmin of 1 pS on each junction. The
pixel benches set .option gmin=1e-15, after which fd drifts by about 0.03 mV/us. Every bench with a floating fd, inn or caz needs the same option, so it
belongs in the [spice] options of the sign-off configuration.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.
