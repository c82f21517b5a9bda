Landed charge in unity gain against open loop
=============================================

The model takes the charge that lands on fd from a transfer run in unity
gain with the compared rows' history (``benches/model_transfer.sp``). At
typical it counted 127.5 e- for the 200 e- row and 11.5 e- for the dark
row before it, against 130.7 e- and 13.0 e- that the compared open-loop
rows put on fd (fd step times the open-loop C_FD of the test charge), so
the model reads 2.6 % low (signoff sim of the model bench at typical,
extracted core). Both rows carry the difference, so the dark share of it
(about 1.5 e-) does not depend on the packet. In the open loop the column
sits at its upper clip while the gate is on and fd is about 9 mV higher
through the column's coupling, and the gate's channel charge divides
between fd and pd on a different fd impedance when it turns off. The
difference was not traced further. The model keeps the unity-gain count,
because a transfer run in the open loop would repeat the compared rows.
