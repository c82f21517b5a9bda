Transfer bench, attempt 1
=========================

Netlist: the extracted pixel (``signoff sim signoff/channel.toml transfer``,
which extracts ``pixel`` from ``build/layout/pixel.gds``), with the charge
counted on fd against a 2,000 e- test charge in the same run.

Change: the transfer gate's source island drawn as small as the kit allows.
The source diffusion is the PCell's one contact (0.34 by 0.30 um), pd is a
single Metal1 pad of the area rule's 0.09 um2 over it, the tx contact sits
0.5 um up and left of the pad, and the core labels pd on a copy of that
pad instead of a 0.5 um Metal1 stub. In the core's extraction the wiring on
pd fell from 141 aF (60 aF to tx, 45 aF to vss, 18 aF to fd, 11 aF to the
tail) to 61 aF (8, 29, 15 and 9 aF).

Result (typical): transfer_error_pct fell from 38.9 % with the previous
island to 35.6 %. A 200 e- packet after two dark rows moved 122.1 e- before
and 128.8 e- after, and one after a bright row 130.6 e- and 139.2 e-. At the
five corners the drawn island reads 32.9 % (slow_cold) to 37.8 %
(fast_hot).

These runs had the bench photodiode's pinning level at 1.0 V and its well at
1.39 fF. With the landed 1.2 V and 1.15 fF, the same island reads 32.8 %
(fast_cold) to 36.0 % (fast_hot) in the clean-clone CI run.
