Overload bench, attempt 4
=========================

Change: the transfer pulse keeps its window (clocks 121 to 140) with 500 ns
rising and falling edges in place of 2 ns. Netlist: extracted core, core
rig, the charge-state bench photodiode and vtg at 2.1 V, deck of the
overload bench with only the vtx source changed (scratch copy of "signoff
sim signoff/channel.toml overload --corner fast_hot").

Result at fast_hot, the only corner that misses: the dark row after
30,000 e- reads 55.4 mV in the high range and 1.7 mV in the unity range,
against 57.2 mV and 1.8 mV with 2 ns edges and the limits of 50 mV and
20 mV. That row moves about 16 e- onto fd, the lag that the transfer gate's
source island leaves after a lit row (see the note on lag after lit rows),
and the edges do not change the drain time that sets it.

Since then the transfer gate's source island was drawn at its least (about
0.25 fF on pd, from about 0.35 fF), and the bench photodiode's pinning
level went to 1.2 V with a well of 1.15 fF (8,160 e- at fast_hot). The
landed bench meets the row at every corner: 4.2 to 31.2 mV high and -0.2
to 2.5 mV unity (clean-clone CI run, signoff run of signoff/channel.toml,
extracted core). This record is kept as history.
