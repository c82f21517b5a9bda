Transfer bench, attempt 2
=========================

Model: no fixed capacitance and no source junction on pd, a start-up flush
of 10,000 e- with fd in reset, transfer gate 0.15/1.2 and 0.15/2 um, vpin
from 1.9 to 2.2 V, and the metered charge integrated on a 1 fF capacitor.

Result (signoff sim, transfer bench, typical): transfer_error_pct = 18.6 to
21.4. A 200 e- packet after dark rows read 157 to 163 e-, because both
overlaps of the well device stayed on pd and the creep after several dark
rows took about 40 e- from the packet.
