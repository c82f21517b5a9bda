Small packet after power-up
===========================

The ratio bench's power-up history (a 200 e- packet after power-up and two
dark rows, core rig, extracted core) put 0.1 e- of the packet on fd at
typical and fast_cold and 9.8 e- at fast_hot (``signoff sim
signoff/channel.toml ratio --corner CORNER``), so no gain ratio could be
read. Every earlier bench that read a small packet ran a lit row first.

At power-up the bench photodiode is empty at its pinning level, and so is
the transfer gate's source island on pd (0.25 fF). The gate's first rising
edge puts about 0.2 fC on the island through its overlap. An empty well
takes none of it, so the island rose by about 0.7 V, above the gate's
channel potential at vtg (1.36 to 1.70 V), and the gate never conducted.
The island fell back with tx, so every later row found the same state
until a packet of over 1,000 e- arrived. After a transfer that drained the
island, each rising edge only returns the island to the level at which
that transfer left it, close to the gate's channel, and packets move.

The sequencer now holds tx on with fd in reset while rst_n is low, and
rst_n stays low through power-up and one row. The gate's first edge rises
with the vtg rail while the photodiode is still held at its pinning level,
and the gate drains the island into fd before the first row, which then
finds it as after any transfer. The row benches start after this 40 us
reset, and the transfer bench reads an 8,000 e- packet right after it.
With the change the power-up packet puts 80 to 119 e- on fd and its gain
ratio is read at typical and at both cold corners (ratio bench, signoff run
of signoff/channel.toml, extracted core). The order matters. With the
reset's edge 1 us after the photodiode's power-up hold, on an empty
photodiode that was already released, the island was lifted as before and
the power-up packet again put 0.1 e- on fd at typical, so rst_n must be low
while the supplies come up.

A pinning level of 0.6 V with a 2.8 fF well was tried first, because the
empty island's lift then stays below the gate's channel and the reset's
edge could come after the photodiode is up. The power-up packet put 76 to
112 e- on fd. The well's depth then varied by 1.7 times over the corners,
and the overload row moved 12,300 to 19,100 e- onto fd. The dark row after
it read 223 to 536 mV in the high range at all five corners, because so
large a packet took fd close to the gate's channel before it had all
moved, and 200 e- after lit rows landed 8 to 9 e- lower. The pinning
level stays at 1.2 V with its 1.15 fF well.

Small packets after long darkness still move only in part, because they
first refill what the darkness drained from the same island
(``doc/attempts/gain_ratio_1.rst`` to ``gain_ratio_3.rst``).
