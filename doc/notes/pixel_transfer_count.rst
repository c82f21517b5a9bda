Transfer charge count depended on the time step
===============================================

With the packet moving during the 5 ns rise of tx, the integral of the meter
current (meas integ, a trapezoid over the saved points) read a 10,000 e-
packet as 8,425 e- at a 20 ns maximum step and 8,860 e- at 2 ns. The
simulator updates the device charges with the gear formula, so the trapezoid
sum of the sampled current does not add up to the charge that moved. The
transfer bench now integrates the meter current on a 1 fF capacitor through a
current-controlled source, which uses the same update, and reads 9,928 e-
and 9,886 e- at the two steps.

The sign-off configuration later moved to reltol=1e-3. At that tolerance an
empty row read 39 e- instead of 10 e-, so the transfer bench sets its own
reltol=1e-4.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.
