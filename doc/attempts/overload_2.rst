Overload bench, attempt 2
=========================

Model: as attempt 1, with the transfer gate driven to 2.4 or 2.5 V instead
of vtg = 2.7 V, so that its channel lies lower and fd can take more charge
in one transfer.

Result (overload bench, typical, slow_cold and fast_hot, core rig,
schematic): the dark row after the overload reads 116 to 712 mV (2.4 V)
and 120 to 977 mV (2.5 V) in the high range, and 5 to 50 mV in the unity
range. The unity range recovers at the cold corners, the high range at none.
vtg stays at 2.7 V.
