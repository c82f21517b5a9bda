Overload bench, attempt 5
=========================

Change: vtg lowered from 2.1 V to 1.9 V, the lower end of the window that
keeps the gate's channel above the pinning level at slow_cold. Netlist:
extracted core, core rig, the charge-state bench photodiode, deck of the
overload bench with only the vtg parameter changed (scratch copy of
"signoff sim signoff/channel.toml overload --corner fast_hot").

Result at fast_hot: the dark row after 30,000 e- reads 56.2 mV in the high
range and 1.7 mV in the unity range, against 57.2 mV and 1.8 mV at 2.1 V.
Spill-back from fd is not the cause at this vtg (the channel lies below fd
down to the unity full scale), and the island's lag is the same at either
level. vtg stays at 2.1 V.

Since then the transfer gate's source island was drawn at its least (about
0.25 fF on pd, from about 0.35 fF), and the bench photodiode's pinning
level went to 1.2 V with a well of 1.15 fF (8,160 e- at fast_hot). The
landed bench meets the row at every corner: 4.2 to 31.2 mV high and -0.2
to 2.5 mV unity (clean-clone CI run, signoff run of signoff/channel.toml,
extracted core). This record is kept as history.
