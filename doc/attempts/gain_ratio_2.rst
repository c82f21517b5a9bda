Gain ratio after darkness, attempt 2
====================================

Change: the transfer pulse lengthened from 1.9 us to 3.9 us (clocks 121 to
160 of the row), so that the gate drains a packet for twice as long. hs is
still held at 21 us, 5 us after the gate opens. Netlist: the landed design
with the power-up reset and the pinning level at 1.2 V, extracted core,
ratio bench on a copy of the core rig with only the vtx pulse width
changed (``signoff sim signoff/channel.toml ratio --corner CORNER``).

Result: the charge of the 200 e- packet on fd is given in the following
table, with the landed 1.9 us pulse in parentheses.

=========  ==============  ==============  =============
Corner     power-up        lit rows        darkness
=========  ==============  ==============  =============
typical    116.2 (98.9)    135.5 (136.0)   58.9 (40.7)
slow_hot   99.7 (80.0)     128.5 (129.4)   41.9 (25.8)
=========  ==============  ==============  =============

The power-up packet is read at both corners, but after darkness 42 to 59 e-
reach fd, still under half of the packet, so no gain ratio is read. The
first dark rows after power-up read 11 to 15 mV of high output at typical,
against 9.4 to 9.6 mV with the landed pulse.
