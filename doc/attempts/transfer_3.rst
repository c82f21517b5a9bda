Transfer bench, attempt 3
=========================

Model: as attempt 2, with the well device's drain on its own node, which the
channel cuts off together with its overlap once pd is empty. Transfer gate
0.15/1.2 um, vpin = 2.0 V. This model is kept.

Result (signoff sim, transfer bench, five corners): transfer_error_pct = 7.8
to 13.1 (signoff run of the whole channel: 7.8 to 25). The 2,000 and 10,000
e- packets move within 0.5 % at every corner. An empty pd keeps about 0.2 fF
(the gate's own overlap is 0.049 fF), which the gate's subthreshold creep
drains from row to row, so an empty row after a bright one moves 15 to 26
e- (C nVT ln 2 / q). Staying under 4 e- needs less than 0.036 fF on an empty
pd, which a lumped node with a MOS overlap on it cannot reach.
