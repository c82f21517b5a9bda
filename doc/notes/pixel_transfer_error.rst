Transfer bench misses by the photodiode model's creep
=====================================================

The transfer bench reads transfer_error_pct = 40 at typical with the first
photodiode model. Three attempts followed, each run at every corner or at
typical first. The limit of 2% is not met. The best model reads 7.8 to 13.1%,
and the reason lies in the lumped model itself.

1. Mechanism
------------

A pd that has been emptied by the transfer gate ends each pulse near the
gate's channel potential, where the gate still conducts in subthreshold.
While the gate is high the node keeps rising as
V = Vx + nVT ln(t/tau), and the rise carries on from row to row, because the
falling and the rising edge couple the same charge and nothing refills an
empty pd. A packet drains pd from deep below, so the creep starts again from
zero after every bright row. The next dark row then moves::

    dN = C_high nVT ln 2 / q

electrons, where C_high is the capacitance left on pd near the channel
potential. The transfer gate's subthreshold slope is 59 mV/decade
(n = 1.0), so nVT ln 2 is 17.8 mV at 27 C. Keeping dN under 4 e- (2% of
200 e-) needs C_high below 0.036 fF. The transfer gate's source overlap is
0.049 fF by itself (AC run of a 0.15 um gate), so no model built from kit
devices reaches the limit. The same creep makes a packet that follows several
dark rows read low, by C_high nVT ln(N + 1) after N dark rows.

A larger fixed capacitance on pd keeps the gate's edge from lifting an empty
pd above the channel potential, but it enters dN directly. The following
table gives both demands at typical.

| Demand | Value of C_high |
|---|---|
| Rising gate (0.13 fC through the 0.049 fF overlap) lifts an empty pd at 1.2 V by less than 0.6 V | at least 0.22 fF |
| Creep after a bright row under 4 e- | at most 0.036 fF |

2. Attempts
-----------

The attempts are listed in the following table, with the worst row of each
at typical unless stated.

| # | Model and bench | transfer_error_pct | Worst row |
|---|---|---|---|
| 1 | cap_cmim of 0.6 to 1.6 um sides from pd to vss, the transfer gate's source junction moved into the model, vpin = 2.0 V, gate 0.15/0.6 um | 55 to 14,000 | 0 e- after bright: 130 e- with the 0.6 um capacitor (about 0.9 fF on pd) |
| 2 | no fixed capacitance and no source junction, start-up flush, gate 0.15/1.2 and 0.15/2 um, vpin = 1.9 to 2.2 V, charge count on a capacitor | 18.6 to 21.4 | 200 e- after dark: 157 to 163 e- |
| 3 | as 2, with the well's drain on its own node, gate 0.15/1.2 um, vpin = 2.0 V | 7.8 to 13.1 over the corners | 0 e- after bright: 15.5 to 26.2 e- |

In attempt 1 every dark row after a bright row moved about 130 e- with the
0.6 um capacitor and more with the larger ones, as the creep predicts. The
moved junction added its own 0.05 fF to C_high. In attempt 2 a packet after
two dark rows lost about 40 e-, since both overlaps of the well stayed on
pd. Attempt 3 cut one overlap off with the
channel and is kept.

3. Result
---------

The kept model and bench read the following figures (signoff sim, five
corners).

| Corner | 0 after dark | 200 after dark | 0 after bright | 200 after bright | 2,000 | 10,000 | Error % |
|---|---|---|---|---|---|---|---|
| typical | 10.3 | 185.4 | 17.2 | 205.3 | 1993 | 9972 | 8.6 |
| slow_cold | 9.2 | 191.6 | 15.5 | 205.6 | 1995 | 9972 | 7.8 |
| slow_hot | 11.1 | 179.7 | 19.2 | 204.3 | 1991 | 9967 | 10.1 |
| fast_cold | 9.9 | 191.3 | 16.3 | 206.8 | 1995 | 9978 | 8.2 |
| fast_hot | 11.6 | 179.6 | 26.2 | 211.8 | 1993 | 9961 | 13.1 |

The 2,000 and 10,000 e- rows are within 0.5% at every corner, and fd stays
at 2.10 V or above with 10,000 e-, above the channel potential of about
2.0 V. Every miss is in the 0 and 200 e- rows and follows the creep. A
count with reltol=1e-5 or a 2 ns step moves the small rows by up to 7 e-, so
the figures carry about 3% of numerical spread, which does not change the
conclusion.

Meeting 2% needs a photodiode whose capacitance vanishes once it is empty,
which a lumped node with a MOS overlap on it cannot show, or a row with a
refill of pd before each transfer. Neither is part of this build.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.
