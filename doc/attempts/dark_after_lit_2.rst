Dark rows after lit rows, attempt 2
===================================

Change: vtg lowered from 2.1 V to 1.9 V, the lower end of its window (the
gate's channel must stay above the pinning level, then 1.0 V, at slow_cold,
where it carries 10 pA at 1.36 V with vtg at 2.1 V). A higher vtg is not
open, because the channel already reaches 1.70 V at fast_hot against fd's
1.75 V at the unity full scale. Netlist: extracted core, core rig, deck of
the dark_after_lit bench with only the vtg parameter changed (scratch copy
of "signoff sim signoff/channel.toml dark_after_lit").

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
typical    17.4 (17.0)   4.7 (4.7)     77.4 (77.4)   66.7 (67.0)
slow_hot   24.8 (24.5)   7.6 (7.3)     n/a           60.9 (61.4)
=========  ============  ============  ============  ============

On the extracted core with the earlier, larger island (about 0.35 fF on
pd), the results at two corners are given in the following table, against the
runs at 2.1 V.

=========  ============  ============  ============  ============
Corner     lag_e         dark_e        share_1       share_3
=========  ============  ============  ============  ============
typical    26.7 (26.2)   6.6 (6.5)     73.2 (73.2)   58.0 (58.3)
fast_hot   33.7 (33.4)   9.4 (9.5)     70.1 (70.1)   53.6 (53.9)
=========  ============  ============  ============  ============

A lower channel leaves pd's island at a lower level, where its junction
holds a little more, and the drain law is the same, so the lag rose by
0.3 to 0.5 e-. vtg stays at 2.1 V.
