Noise operating point at the held level
=======================================

At slow_hot the fd-to-hold gain of the .noise operating point (32.9) was
13 % below the transient's (36.9, noise bench, schematic), so the bench
refused it. The operating point had fd at its auto-zero level and inn tied
to the column, but the fb switch's injection shifts inn when the loop
opens, and the column then sits about 30 mV lower, where M4 has more room
at 3.0 V. The transient now prints fd, inn and the column of a dark row
just before its reference is held, and the .noise deck holds fd and inn at
those levels. With the mirror's saturation voltage at 0.25 to 0.33 V the
check passes at every corner (noise bench, CI run, extracted core).
