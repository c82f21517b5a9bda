Dark level from the reset well in forward bias
==============================================

With the reset PMOS in an n-well at vrst and fd lifted 240 mV above vrst,
the fd junction in that well was forward biased through the whole high
range. The dark rows read 66 to 122 mV (ratio bench, typical, schematic)
and grew from row to row. The CMOS reset (see the note on it) brings fd
within a few tens of mV of vrst, and the dark rows read under 10 mV at
every corner on the core rig before any packet (core_ratio bench,
schematic and extracted).
