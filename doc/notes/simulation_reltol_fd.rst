fd wanders at the channel's reltol
==================================

At reltol = 1e-3 the floating fd node moved by a few tenths of a mV in
rows where nothing should move it, and the high range multiplies fd by
about 45. Dark rows of the same state then read from 12 to 77 mV at random
(core rig, five pixel variants, schematic). At 1e-4 the same rows followed
the bench photodiode's lag law within a few percent, and a core-rig run
took no longer (about 6 s).
Every bench on the core rig sets reltol = 1e-4. The channel bench keeps
1e-3 with the co-simulated sequencer, because its rows took six to eight
minutes at that setting, and it reads its dark rows before any packet.
