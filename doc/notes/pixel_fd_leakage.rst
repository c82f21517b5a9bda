Open-loop column drifts with fd leakage at 105 C
================================================

The settling bench read 1.66 % at slow_hot (signoff run of the whole
channel), against 0.5 %. The miss is on hs alone: 14 mV of its 0.85 V high
output. The column itself settles from its clip with tau = 1.0 us, so seven
time constants fit the 7 us phase. The reference row runs every phase four
times longer and holds the open-loop column 27 us longer between the
transfer and the hs sample, and fd leaks during that time.

A DC run of the two devices on fd at ss and 105 C, with fd at 2.55 V, gave
50 fA into fd from the reset PMOS and 15 fA out of fd through the transfer
gate's drain junction, so fd rises by about 8 uV/us and the column with it.
The PMOS current does not change with its length or gate voltage but
follows its n-well bias, so it is the drain's junction at the gate edge.
With the n-well on vrst instead of vdda the same run gave 22 fA out of fd
at 50 mV above vrst, so the drift only changes sign.

Meeting 0.5 % against the slow reference needs less than about 12 fA net
on fd at slow_hot. The row stays open and is listed as pending.

The figures come from the whole signoff run of the channel and from a DC run of the reset PMOS and the transfer gate alone in ngspice at ss and 105 C, both on the schematic netlists.
