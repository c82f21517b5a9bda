Gain ratio after darkness, attempt 3
====================================

Change: the transfer pulse lengthened to 5.9 us (clocks 121 to 180), the
most that ends 1 us before hs starts to track. Netlist and
run as in attempt 2.

Result: the charge of the 200 e- packet on fd is given in the following
table, with the landed 1.9 us pulse in parentheses.

=========  ==============  ==============  =============
Corner     power-up        lit rows        darkness
=========  ==============  ==============  =============
typical    123.1 (98.9)    133.7 (136.0)   69.5 (40.7)
slow_hot   107.4 (80.0)    125.7 (129.4)   52.2 (25.8)
=========  ==============  ==============  =============

After darkness 52 to 70 e- reach fd, still under half of the packet. The
gate's feedthrough now lands 1 us before hs, and the dark rows read -14 to
-40 mV of high output at typical, so the change would also cost the
settling of the high signal.

Analysis
--------

After a transfer the source island keeps draining along the gate's
subthreshold curve, so its level rises by nVT ln(k + 1) over k dark rows
and a packet first refills C nVT ln(k + 1) before any of it reaches fd. With
C = 0.25 fF and nVT of 29 to 45 mV, about 200 dark rows hold 240 to 370 e-,
more than the packet. A longer pulse gains only nVT ln of its length: two
and three times the pulse moved 18 and 29 e- more at typical, and half of
the packet after 200 dark rows would need about 20 us, half of the row. No
capacitive change helps, because charge on the island is conserved between
the gate's edges, and the only charge that refills the island is the
packet, dark current or a fill from fd. A fill from fd needs fd below the
island with the gate open, which the pixel cannot reach with vrst at
2.45 V. Meeting the read after arbitrary darkness needs a transfer gate
without a floating source island, which the drawn kit device cannot give.
The best figures are those of attempt 3 (52 to 70 e- on fd).
