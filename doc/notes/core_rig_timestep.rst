Timestep stops at the priming transfer
======================================

On the core rig the priming transfer of 6,000 e- stopped on a timestep of
2.5e-19 s at the crossed corners ff_wcs, fs_cold and ss_highv_cold
(core_ratio bench, schematic) and in one of the thirty mismatch samples on
the extracted core (mismatch bench, typical, sample 8, CI run). The node
named moved between vcm and vrst. An abstol of 10 pA and a chgtol of
1e-15 cleared the crossed corners but not the mismatch sample. The core
rig now also sets trtol = 3 instead of the default 7, which keeps the steps
short through that edge at every standard and crossed corner and in the
failing sample and three others. A run takes 2.6 times as long (20 s
against 7.7 s for a mismatch sample), and its held samples moved by about
1 mV of high-range output, the size of the solver's own scatter at
reltol = 1e-4.
