Dark rows after lit rows, attempt 1
===================================

Change: the transfer pulse keeps its window (clocks 121 to 140 of the row)
with 500 ns rising and falling edges in place of 2 ns, so that the gate's
channel follows its edges slowly while pd is coupled to tx through the
island's overlap and wiring. Netlist: extracted core, core rig, deck of the
dark_after_lit bench with only the vtx source changed (scratch copy of
"signoff sim signoff/channel.toml dark_after_lit").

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
typical    17.2 (17.0)   4.8 (4.7)     77.5 (77.4)   67.1 (67.0)
slow_hot   24.8 (24.5)   7.4 (7.3)     n/a           61.7 (61.4)
=========  ============  ============  ============  ============

On the extracted core with the earlier, larger island (about 0.35 fF on
pd), the results at two corners are given in the following table, against the
same runs with 2 ns edges.

=========  ============  ============  ============  ============
Corner     lag_e         dark_e        share_1       share_3
=========  ============  ============  ============  ============
typical    26.4 (26.2)   6.6 (6.5)     73.3 (73.2)   58.3 (58.3)
fast_hot   33.8 (33.4)   9.5 (9.5)     70.1 (70.1)   53.8 (53.9)
=========  ============  ============  ============  ============

Nothing moved by more than 0.4 e-. The lag comes from the gate's
subthreshold drain while tx is high, whose end level depends on the summed
drain time since the last packet and not on how the gate got there, so the
edges were returned to 2 ns.
