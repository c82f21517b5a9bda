Model charge from the gate's source current
===========================================

The model bench first took the charge that the transfer gate moves from a
0 V ammeter between the bench photodiode and pd, integrated over the
transfer. For the 200 e- row it read 65 e- above the dark row, while the
fd step of the same rows was 7.94 mV, which gave an open-loop C_FD of
1.31 fF (signoff sim of the model bench at typical, extracted core). A known charge of 100 e-
put on fd from the testbench in the same open-loop phase moved fd by
7.1 mV, 2.26 fF, close to the noise bench's 2.34 fF from its test current.
The charge through the source side therefore is not the charge that lands
on fd, and the cause was not pursued further. The bench then put 100 e- on fd in a row of the compared
deck and took the landed charge from the compared row's own fd step. It now
counts the charge in a separate run with the compared rows' history
(``benches/model_transfer.sp``), with the feedback switch held closed, so
each fd step is read in unity gain and metered by a test charge on fd in
the run's first row. The ammeter was removed from the row testbench.
