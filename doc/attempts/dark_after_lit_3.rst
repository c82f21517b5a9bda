Dark rows after lit rows, attempt 3
===================================

Change: a second transfer pulse in the idle phase of every row (clocks 362
to 398), while fd is held in reset, so that pd's island is drained once
more after each readout and the next row's transfer finds less to take.
Netlist: extracted core, core rig, deck of the dark_after_lit bench with a
second pulse source in series with vtx (scratch copy of "signoff sim
signoff/channel.toml dark_after_lit").

On the core with the least source island drawn (about 0.25 fF on pd), the
results of the same change at typical and slow_hot are given in the
following table, against the bench's own runs on the same tree ("signoff
sim signoff/channel.toml dark_after_lit --corner CORNER") in parentheses.
These runs had the bench photodiode's pinning level at 1.0 V and its well
at 1.39 fF. The landed 1.2 V and 1.15 fF read a lag of 17.8 and 25.3 e-
and a share after three dark rows of 66.9 and 61.3 % at the same corners
(clean-clone CI run). The share after one dark row was not kept from the
slow_hot run.

=========  ============  ============  ============  ============
Corner     lag_e         dark_e        share_1       share_3
=========  ============  ============  ============  ============
typical    11.3 (17.0)   2.6 (4.7)     68.4 (77.4)   57.5 (67.0)
slow_hot   15.6 (24.5)   4.5 (7.3)     n/a           49.3 (61.4)
=========  ============  ============  ============  ============

On the extracted core with the earlier, larger island (about 0.35 fF on
pd), the results at two corners are given in the following table, against the
runs with one pulse a row.

=========  ============  ============  ============  ============
Corner     lag_e         dark_e        share_1       share_3
=========  ============  ============  ============  ============
typical    13.1 (26.2)   2.7 (6.5)     54.8 (73.2)   40.6 (58.3)
fast_hot   17.4 (33.4)   4.4 (9.5)     49.7 (70.1)   34.9 (53.9)
=========  ============  ============  ============  ============

The extra drain time halves the lag and brings the dark level under 8 e-,
as the law C nVT ln((t + T) / t) predicts for a longer t, but the lag still
misses 8 e-. Every packet must first refill what the extra pulses drained,
so a 200 e- packet after three dark rows lands at only 35 to 41 % (49 to
57 % on the landed island). Low
light is what the high range is for, so the pulse was not kept, and the
sequencer keeps one transfer pulse a row. The same pulse was tried on the
schematic with the earlier photodiode model (overload attempt 3), with the
same trade.
