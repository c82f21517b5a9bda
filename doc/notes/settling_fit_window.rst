Settling fit over the clip
==========================

The settling bench fits each held sample's PGA output with an exponential
and a ramp up to its hold instant. Opened at the transfer's end, the high
signal's window held the column's recovery from the clip that the gate's
feedthrough drives it into, which is no exponential, and the fit read
3.3 % with 70 % of drift (settling bench, slow_hot, schematic). The window
now opens 2 us after the transfer, and the waveform is resampled evenly
before the fit, because the simulator's steps crowd round the edges. The
bench reads 0.24 % at slow_hot with a fitted tau near 1.0 us, matching the
open-loop tau of 1.02 us that the column gives (settling bench, CI run,
extracted core).
