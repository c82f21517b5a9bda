First dark row after power-up at the hot corners
================================================

With the pinning level at 1.0 V, the channel bench's dark row, the first
row after power-up, read 104 mV of high-range output at fast_hot against
50 mV ("signoff sim signoff/channel.toml channel --corner fast_hot --at
vddd=1.32", extracted core), and the overload bench's two dark rows at
power-up moved fd by 1.7 and 1.1 mV at fast_hot and 0.34 mV at slow_hot.

At power-up the bench photodiode is empty at its pinning level, and so is
the transfer gate's source island on pd. The gate's rising edge lifts the
island above the pinning level through its overlap, since an empty well
takes none of that charge. At 27 C the lifted island lies well above the
gate's channel and nothing moves, but at 105 C the gate's subthreshold
current at that level still drains 16 to 25 e- in each 2 us pulse. After
a transfer the island instead rests below the pinning level, where the
well takes the edge's charge, so only the rows right after power-up were
affected.

The fix raises vpin to 1.2 V, which lifts the island 0.2 V higher at the
first edge and cuts that current about 170 times, and lowers cwell to
1.15 fF so that the full well keeps its depth in electrons. The overload
bench's power-up rows then move fd by 0.065 mV at fast_hot, and its dark row
after four unity full scales reads 31 mV ("signoff sim signoff/channel.toml
overload --corner fast_hot", on a copy with the change). The gate's channel
at slow_cold still lies 0.17 V above the new pinning level (tg_channel
bench).
