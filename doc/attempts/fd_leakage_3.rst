fd leakage bench, attempt 3
===========================

Model: as attempt 2, with the transfer gate and the reset NMOS sharing one
fd drain diffusion, each with half of it (0.051 um2 and 0.64 um of edge),
as the drawn pixel has it.

Result (fd_leakage bench, fast_hot, schematic): 22.6 fA at fd = vrst +
20 mV, against 36.0 fA with a full drain on each device. The shared drain
is the least that two 0.3 um devices can draw, so 10 fA needs fewer
devices on fd. The shot noise of 22.6 fA over the 9 us interval is about
1.1 e-, which the noise bench's .noise carries, and the high-range noise at
fast_hot stays under 2.4 e- (noise bench, fast_hot).
