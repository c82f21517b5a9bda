Bench photodiode integrator below chgtol
========================================

With the pinning level at 0.6 V, the channel bench's 1,250 e- row moved fd
by 11.6 mV (about 170 e-) at typical, and its high output of 0.58 V missed
the clip check (``signoff sim signoff/channel.toml channel --corner
typical``, extracted core). A copy of the deck that saved pd showed the
lit row before it draining the transfer gate's source island to 2.31 V,
0.69 V past the gate's channel potential, and the 1,250 e- packet then
mostly refilled it.

The bench photodiode integrated its charge state on 1 fF, whose charge of
about 1e-15 C lies below ngspice's default chgtol of 1e-14 C, so the
truncation error check never acted on it. At the channel's reltol of 1e-3
a large packet crossed the empty knee at vpin about 10 e- too far. Above
the knee pd moves 1 V for 6 e- on the 1 aF of free capacitance, so the
island's 0.25 fF followed that overshoot and gave up more than 1,000 e- to
fd. With the pinning level at 1.2 V and the well at 1.15 fF the same row
overshot to 1.84 V, 0.22 V past the channel, but the gate carried less
current at that knee and the next packet still clipped the high range.

The integrator is now 1 nF fed at a million times the well current, so
v(stored) keeps its scale of 1 V per fC while its charge lies far above
chgtol and the knee is crossed in short steps. The hold switch's on
resistance went from 1 kohm to 1 ohm to keep its time constant at 1 ns.
The same channel run on a copy with the change reads the lit row's island
at 1.54 V at the end of the transfer and clips the high range with the
1,250 e- packet. The core rig at reltol 1e-4 had shown no such overshoot
(dark_after_lit bench, pd 1.55 V at the end of a lit row's transfer,
typical).
