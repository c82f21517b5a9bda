Gain ratio after darkness, attempt 1
====================================

Change: the bench photodiode's pinning level at 0.6 V with a 2.8 fF well
(full well 9,839 e- at fast_hot), so that the empty source island, lifted
by the transfer gate's own edge, stays below the gate's channel, and the
40 us power-up reset with tx on. Netlist: extracted core, the ratio bench
with its three histories, ``signoff run signoff/channel.toml`` on that
tree.

Result: the charge of the 200 e- packet on fd in each history is given in
the following table. The darkness history is a lit row whose packet
arrives while the gate is held on with fd in reset for 400 us, about 200
dark rows of transfer time, then a dark row and the packet.

=========  ==========  ========  ==========
Corner     power-up    lit rows  darkness
=========  ==========  ========  ==========
typical    93.6 e-     127.6 e-  38.2 e-
slow_cold  107.4 e-    132.5 e-  56.2 e-
slow_hot   75.7 e-     121.6 e-  24.3 e-
fast_cold  111.8 e-    132.5 e-  62.8 e-
fast_hot   79.5 e-     123.6 e-  26.2 e-
=========  ==========  ========  ==========

No gain ratio was read after darkness at any corner, because under half of
the packet reached fd, and none after power-up at the hot corners. The
same run missed the dark row after an overload at all five corners (223 to
536 mV of high output), the transfer bench read 38.2 to 40.4 % and the
share of 200 e- after dark rows 32.1 to 42.4 % short, worse than with the
pinning level at 1.2 V. The change was reverted, and the power-up reset
landed with the pinning level at 1.2 V (``doc/notes/small_packet_power_up.rst``).
