Lag and transfer share after lit rows
=====================================

The channel bench reads its dark row at power-up, before any packet, so
its dark check never saw what a lit row leaves behind. The dark_after_lit
bench reads the extracted core on the core rig in fifteen rows: a lit row
of 3,000 e-, the first dark row after it (lag), 200 e- packets after one
and after three dark rows (share), and six dark rows after a lit row, the
last of which gives the dark level. Each charge is the open-loop C_FD,
from a 200 e- test charge put on fd in the same deck, times the row's fd
step. The share subtracts the dark level, as the range outputs subtract a
dark row.

1. Results
----------

The figures of the clean-clone CI run (signoff run of
signoff/channel.toml, the dark_after_lit bench at every corner, extracted
core with the least source island and the pinning level at 1.2 V) are
given in the following table. The limits are 8 e- for the lag and the dark
level, 50 mV and 20 mV for the dark outputs, and 2 % for the share.

=========  ========  ========  ==========  ===========  =========  =========  ========
Corner     Lag       Dark      Dark high   Dark unity   Share 1    Share 3    Free C
           (e-)      (e-)      (mV)        (mV)         (%)        (%)        (fF)
=========  ========  ========  ==========  ===========  =========  =========  ========
typical    17.8      4.7       16.4        1.1          77.8       66.9       0.146
slow_cold  13.9      3.7       12.4        0.5          80.5       71.2       0.137
slow_hot   25.3      7.8       21.0        1.9          74.4       61.3       0.169
fast_cold  12.4      3.4       13.3        1.2          80.8       72.4       0.127
fast_hot   23.1      7.2       26.5        0.8          75.5       63.5       0.160
=========  ========  ========  ==========  ===========  =========  =========  ========

The dark level and the dark outputs meet their limits at every corner, the
dark level with 0.2 e- to spare at slow_hot. The lag and the share miss at
every corner. C_FD from the test charge is 2.24 to 2.42 fF. The first runs
of the bench, on the earlier island of about 0.35 fF with the pinning
level at 1.0 V, read a lag of 19.0 to 35.6 e-, a dark level of 4.9 to
10.0 e- (missed at both hot corners) and a share after three dark rows of
52 to 65 %.

2. Mechanism
------------

The transfer gate's drawn source island (its junction, overlap and wiring)
is a free capacitance on pd above the bench photodiode's pinning level. The
rising edge of tx lifts pd above that level through the island's coupling
to tx, so during the pulse the well is empty and a packet of a few hundred
electrons sits on the island alone. While tx is high, the gate's
subthreshold current drains pd along V = V0 + s ln(t), where t is the drain
time summed over every pulse since the last packet filled pd. The k-th dark
row after a lit row therefore moves C s ln((k + 1) / k), and a packet after
k dark rows first refills what those rows drained. The bench prints s as
pd_slope_mv (18.4 to 30.2 mV, from pd at the end of the pulse in the six
dark rows) and C s as lag_slope_e (fitted over the same rows), and free C
is their ratio. It is an estimate of the island's effect rather than the
sum of its capacitors (section 3). The 200 e- packets lose more than
C s ln(k + 1) alone predicts, 54 e- and 83 e- at typical against 22 e- and
45 e- on the earlier island. Part of the rest is the island's 15 aF to fd:
fd's reset after a lit row lifts it by about 0.6 V and takes charge out of
pd (the note on fd's reset drawing charge out of pd).

The lag also depends on the lit row. At typical the first dark row moves
26.2 e- after 3,000 e-, 15.7 to 17.9 e- after 6,000 e- (ratio bench) and
7.9 e- after 30,000 e- (overload bench), and at fast_hot 33.4, 23.3 to
24.5 and 16.0 e-. The bench uses 3,000 e-, the largest lag of the three.

3. What the island must reach
-----------------------------

These runs were made on the earlier island, before the least one was
drawn. Two scratch copies of the extracted core took capacitance off pd: first
the extracted wiring on pd (60 aF to tx, 45 aF to vss, 18 aF to fd and
11 aF to the tail), then also the gate's source junction (area and
perimeter set near zero, which leaves the gate's own overlap). The results
of the dark_after_lit deck on them are given in the following table.

===========================  ========  ========  =========  =========  ========
Netlist and corner           Lag       Dark      Share 1    Share 3    Free C
                             (e-)      (e-)      (%)        (%)        (fF)
===========================  ========  ========  =========  =========  ========
extracted core, typical      26.2      6.5       73.2       58.3       0.212
extracted core, fast_hot     33.4      9.5       70.1       53.9       0.227
no wiring on pd, typical     19.5      3.8       86.7       77.4       0.161
no wiring on pd, fast_hot    24.4      6.2       85.3       74.9       0.163
gate alone, typical          8.5       1.6       92.0       87.9       0.068
gate alone, fast_hot         11.4      2.9       91.1       86.0       0.070
===========================  ========  ========  =========  =========  ========

Taking the 0.13 fF of extracted wiring off pd lowered the free C estimate
by only 0.05 fF, while the lag fell by a quarter and the share rose by 13
to 21 points. Taking the source junction off as well left the gate's own
0.07 fF. With the gate's
overlap alone the lag still misses 8 e- (8.5 e- at typical, 11.4 e- at
fast_hot), as the C nVT ln 2 law predicts for one 0.30 um finger, and the
share after three dark rows is 86 to 88 %, so no drawn gate reaches the 2 %
share with this bench photodiode.
A pinned diode has no free node: its transfer gate meets the diode's
potential well and not a source diffusion, which the kit's PCells cannot
draw. The dark level met 8 e- at both corners once the wiring was off pd,
and the least island drawn since (61 aF of wiring left) meets it with
0.2 e- to spare at slow_hot.

4. Attempts
-----------

Three changes to the row were tried on the extracted core (attempts 1 to 3
of the dark rows after lit rows): 500 ns edges on the transfer pulse, vtg at
1.9 V, and a second transfer pulse in the idle phase. Edges and vtg moved
nothing by more than 0.5 e-. The idle pulse halved the lag and met the
dark level, but a 200 e- packet after three dark rows then kept only 35 to
41 %, so it was not kept. Each attempt was run again on the least island
at typical and slow_hot, with the same outcome (the idle pulse: lag 11.3
and 15.6 e-, share after three dark rows 57 and 49 %). The lag and share
rows stay unmet with these three records as out of reach for any drawn
0.30 um gate.
