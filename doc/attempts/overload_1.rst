Overload bench, attempt 1
=========================

Model: the bench photodiode's well shortened to 0.15/1.6 um, so that it
holds 7,900 to 9,300 e- (near the unity range's full scale) and a larger
packet spills over the transfer gate's off barrier. Packets arrive while fd
is still in reset, so the spill is drained. Core rig, reltol 1e-4.

Result (overload bench, five corners, schematic): the dark row after a
30,000 e- row reads 430 to 1,230 mV in the high range and 20 to 67 mV in the
unity range, against 50 mV and 20 mV. Spilling into a floating fd instead
(packets up to 10 us into the row) read 1.3 to 1.9 V and 750 to 980 mV.
The full well is more than fd can take in one transfer (fd reaches the
gate's channel near 2.0 V after about 5,000 e-), so a few hundred e- stay
in the photodiode for the next row.
