fd leakage bench, attempt 1
===========================

Model: the reset PMOS (0.3/0.4 um) in its own n-well at vrst instead of the
vdda well, with no capacitor on fd.

Result (fd_leakage bench, fast_hot, schematic): 154 fA with fd 0.1 V above
vrst and 125 fA with fd at 1.9 V, against 205 to 353 fA in the vdda well.
The PMOS's current is almost all in the drain junction's gate-edge
component: a drain area of 0.01 um2 instead of 0.1 um2 took it only from
154 to 97 fA.
