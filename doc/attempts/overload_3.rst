Overload bench, attempt 3
=========================

Model: as attempt 1, with a second transfer pulse in the idle phase of every
row (clocks 363 to 399) while fd is held in reset, which empties the
photodiode before the next row integrates.

Result (overload bench, five corners, core rig, schematic): the dark row
after the overload reads 34 to 68 mV in the high range and 1.2 to 3.4 mV in
the unity range, so it fails at slow_hot (56 mV) and fast_hot (68 mV) only.
The extra pulse drains the empty photodiode further than the 2 us transfer
can, so the next packet first refills that charge: a 200 e- packet read
44 % low at typical (core rig, reltol 1e-4). Low-light packets are what the
high range is for, so the pulse was not kept, and the sequencer is the one
that the row table gives.

What remains is a property of the bench photodiode: an empty node of 0.2 to
0.35 fF (the gate's overlap and, once drawn, its source junction) that the
gate drains by nVT ln((k + 1)/k) at each of the k rows after a lit row. A
pinned diode has no such node.
