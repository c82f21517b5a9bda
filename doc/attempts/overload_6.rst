Overload bench, attempt 6
=========================

Change: a second transfer pulse in the idle phase of every row (clocks 362
to 398), while fd is held in reset. Netlist: extracted core, core rig, the
charge-state bench photodiode and vtg at 2.1 V, deck of the overload bench
with a second pulse source in series with vtx (scratch copy of "signoff
sim signoff/channel.toml overload --corner fast_hot").

Result at fast_hot: the dark row after 30,000 e- reads 41.1 mV in the high
range and 0.8 mV in the unity range, which meets the limits of 50 mV and
20 mV. The same pulse leaves a 200 e- packet after three dark rows only 35
to 41 % of its charge on fd (dark rows after lit rows, attempt 3), against
54 to 58 % with one pulse a row, because each packet first refills what the
extra pulse drained. The pulse was not kept, so the overload row stays
unmet at fast_hot by 7 mV. Both rows follow the free capacitance on pd, and
a smaller transfer gate source island serves both.

Since then the transfer gate's source island was drawn at its least (about
0.25 fF on pd, from about 0.35 fF), and the bench photodiode's pinning
level went to 1.2 V with a well of 1.15 fF (8,160 e- at fast_hot). The
landed bench meets the row at every corner: 4.2 to 31.2 mV high and -0.2
to 2.5 mV unity (clean-clone CI run, signoff run of signoff/channel.toml,
extracted core). This record is kept as history.
