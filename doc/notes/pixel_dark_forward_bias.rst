Dark level from the reset well in forward bias
==============================================

With the reset PMOS in an n-well at vrst and fd lifted 240 mV above vrst,
the fd junction in that well was forward biased through the whole high
range. The dark rows read 66 to 122 mV (ratio bench, typical, schematic)
and grew from row to row. The CMOS reset (see the note on it) brings fd
within a few tens of mV of vrst. The channel bench's dark row now reads
-11.8 to 4.6 mV of high-range output over its eleven runs (CI run,
extracted core); the largest, at fast_hot, is fd leakage over the 9 us
interval.
