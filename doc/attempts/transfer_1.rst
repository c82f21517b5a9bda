Transfer bench, attempt 1
=========================

Model: a cap_cmim of 0.6 to 1.6 um sides from pd to vss, so that the
transfer gate's edge cannot lift an empty pd above its channel potential,
with the transfer gate's source junction moved into the bench photodiode.
vpin = 2.0 V, transfer gate 0.15/0.6 um.

Result (signoff sim, transfer bench, typical): transfer_error_pct = 55 to
14,000 over the capacitor sizes. Every dark row after a bright row moved
about 130 e- with the 0.6 um capacitor (about 0.9 fF on pd) and more with
the larger ones, which is the creep C nVT ln 2 / q of the added capacitance.
