fd leakage bench, attempt 2
===========================

Model: a CMOS reset (NMOS 0.3/0.45 um beside the PMOS), so that fd leaves
reset within 7 to 30 mV of vrst and the PMOS's junction sits near zero
bias in a dark row. The NMOS shares the transfer gate's drain diffusion.

Result (fd_leakage bench, fast_hot, schematic): 22.6 fA at fd = vrst +
20 mV (24.9 fA at slow_hot), and 138 fA at fd = 1.9 V after a large
packet. At fd = vrst the PMOS gives none of it: the transfer gate's and
the reset NMOS's drain junctions give 11.4 fA each.
