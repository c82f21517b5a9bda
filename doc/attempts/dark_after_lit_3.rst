Dark rows after lit rows, attempt 3
===================================

Change: a second transfer pulse in the idle phase of every row (clocks 362
to 398), while fd is held in reset, so that pd's island is drained once
more after each readout and the next row's transfer finds less to take.
Netlist: extracted core, core rig, deck of the dark_after_lit bench with a
second pulse source in series with vtx (scratch copy of "signoff sim
signoff/channel.toml dark_after_lit").

The results at two corners are given in the following table, against the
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
so a 200 e- packet after three dark rows lands at only 35 to 41 %. Low
light is what the high range is for, so the pulse was not kept, and the
sequencer keeps one transfer pulse a row. The same pulse was tried on the
schematic with the earlier photodiode model (overload attempt 3), with the
same trade.
