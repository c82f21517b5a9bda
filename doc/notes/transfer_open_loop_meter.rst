Transfer bench meter in the open loop
=====================================

The transfer bench counted the charge at a meter between the bench
photodiode and the pixel's pd port. On the extracted pixel the drawn source
island lies beyond that meter, so it counted 45 to 55 % of what reached fd
(C_FD from the metered charge 1.03 to 1.36 fF against 2.28 to 2.48 fF from
a test charge). The bench now counts on fd, as C_FD from a test charge
times the fd step of each transfer.

With the pixel in the open loop, as in the row sequence, fd's capacitance
depended on the step: a 200 e- test charge read 2.35 fF and 2,000 to
8,000 e- read 2.17 to 2.20 fF, because the column clips beyond about 40 mV
at fd. fd also followed the column's recovery from the gate's edge for
about 2 us, so an empty row read -12 e-. The bench now keeps fb closed and
counts in unity gain, where 200 to 4,000 e- give C_FD within 0.1 % and
8,000 e- at fd 0.6 V lower reads 1.2 % more (scratch runs of the transfer
deck with test charges of 200, 2,000, 4,000 and 8,000 e-, extracted pixel,
typical). An 8,000 e- packet then takes fd to the unity full scale, which
is the harder case for the gate.
