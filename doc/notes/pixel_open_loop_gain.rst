Pixel open-loop gain too high
=============================

With the input pair at W/L = 1.4/0.75 um and a 4/1 um PMOS mirror, the
pixel_loop bench read an open-loop gain of 50 at typical with fd at 2.5 V.
The gain is set almost entirely by the output conductance of M2 (0.85 uS
against 0.33 uS for M4), so shortening the mirror devices moved it only to 39.
The pair length was reduced to 0.55 um, which gave 31 at typical.

That pair still read 19.3 at slow_hot with fd at 2.5 V and 46.7 at fast_cold
with fd at 1.8 V, outside 20 to 40. At 3.0 V and a 2.5 V column the 1/0.45 um
mirror left M4 with 0.5 V, at the edge of saturation. The mirror is now
2/0.4 um in two fingers, which lowers its overdrive, and the pair is
1.4/0.5 um (0.7 um2). The bench reads 21.8 (slow_hot, fd 2.5 V) to 39.1
(fast_cold, fd 1.8 V), and 28.0 and 35.7 at typical. The 1/f noise of the
smaller pair must be checked on the noise bench.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.

The pair and mirror were later resized for noise and for the idle column
load (pair 1.6/0.5 um, mirror 0.8/0.4 um, both in two fingers). The
open-loop gain at the held level now reads 21 to 27 (noise bench, CI run,
extracted core).
