Row testbench stopped at fast_cold
==================================

The first whole run (signoff run of the channel) lost the ratio and channel
benches at fast_cold with "timestep too small" on node vrst at 12.35 us, and
one mismatch sample with a failed transient operating point. vrst reached
the pixel through 1 kohm with only the reset switch's junction on it, and
the full operating point of the row testbench often failed and fell back to
a transient one. The references now carry 1 pF of kit capacitance, as a
reference line on the chip does, and every source ramps up from zero in
100 ns, so the operating point is the trivial one. The next whole run had
no failed run.

The failures and the clean rerun come from whole signoff runs of the channel on the schematic netlists.
