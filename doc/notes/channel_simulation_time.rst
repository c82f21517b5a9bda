Row testbench too slow for the corners
======================================

The first whole-channel bench took about 20 minutes for four rows at the
typical corner, so the corner and mismatch rows would not have fitted in a
CI run. Runs of the same deck cut to 10 us, with reltol at 1e-4, gave the
following times.

=================================================  ========
Variant                                            Time (s)
=================================================  ========
as built, analog clock through 1 kohm              82
clock held still                                   8
digital oscillator in place of the analog clock    72
reltol 1e-3                                        64
xtrtol=7, reltol 1e-4                              43
xtrtol=7, reltol 1e-3                              17
=================================================  ========

Every clock edge is an event of the co-simulated sequencer, and with XSPICE
devices present ngspice cuts trtol from 7 to 1, so the steps around each
edge stayed short. Setting xtrtol back to 7 with reltol at 1e-3 keeps the
analog clock, its source impedance and its kit buffer, and brings a five-row
bench to about 6 minutes at typical.

The times are CPU seconds of single-thread ngspice runs of the channel bench, cut to 10 us, on the schematic netlists.
