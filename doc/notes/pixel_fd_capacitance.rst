Open-loop fd capacitance below plan
===================================

In the first transfer run at typical a 10,000 e- packet pulled fd down to
1.84 V, below the transfer gate's channel potential (about 2.0 V, where pd
stops during the pulse), so pd and fd shared the packet. The open-loop fd
capacitance of the bare pixel was about 1.8 fF, because half of the gate
capacitance of M1 is bootstrapped by the tail in open loop and nothing else
on fd is large. A 1.14 x 1.14 um MIM capacitor (2.1 fF) was added on fd.
The raw conversion-gain run now reads 4.3 fF (37 uV/e-) open loop and 4.1 fF
(39 uV/e-) in unity gain at typical, and fd stays above 2.1 V for 10,000 e-.

With the 1.4/0.5 um pair and the 0.15/1.2 um transfer gate the transfer bench
reads 3.8 to 4.4 fF open loop over the corners (4.1 fF at typical), from the
fd step of a 200 e- packet.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.

The MIM capacitor on fd was later removed, because the high-range noise in
electrons scales with C_FD. The drawn pixel reads 2.34 to 2.63 fF open loop
(noise bench, CI run, extracted core).
