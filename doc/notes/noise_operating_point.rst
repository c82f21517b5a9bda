Noise bench without a usable operating point
============================================

The first noise deck ran the row transient and the .noise analysis in one
circuit. Its operating point failed on the held nodes behind open switches
and fell back to a transient one, in which the 1 GH inductors are open, so
fd sat at 0.41 V and the column at 0.43 V. The noise bench is now a command
that runs two decks: the row transient, and a core held in the high-range
state whose held nodes are tied to vcm through 1 Gohm. The inductors are
1 TH, because at 1 GH their resonances with fd and caz near 11 and 80 Hz
added 1.3 mV rms at the hold node after double sampling.

The gain check then failed at slow_cold and slow_hot (49.1 against 54.9 and
40.6 against 48.8), because the transient gain was taken over a 200 e-
swing, over which the open-loop gain rises as the column falls, and with fd
read 1 us after the transfer. The transient now uses 50 e- and reads fd just
before hs is taken. Referring the noise to electrons through the transient's
output per electron read high, because a 50 e- packet is not fully moved
by the bench photodiode, so the noise is referred to fd by the gain at the
operating point and to electrons by the fd capacitance of the same
analysis.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.

The transient now uses a 200 e- packet after a priming packet, and the
.noise deck holds fd and inn at the transient's levels just before the
reference is held (see the note on the held operating point).
