Idle pixel load with drawable switches
======================================

At the least drawable width of 0.3 um the fb switch, which is closed in an
unselected pixel, doubled its channel on the column, and with the larger
input pair an unselected pixel loaded the column with 3.43 fF (idle_column
bench, typical, schematic) against the 3 fF budget. With fb closed, inn
follows the column, so M2 hangs its gate and the tail node behind it on
the column. With the pair at 1.6 um in two fingers with a shared drain
and the select switch at 0.6/0.5 um, the bench read 2.76 to 2.98 fF over
the five corners and 3.01 fF at ff, 3.0 V and 105 C (crossed corners,
schematic), and the mirror at 0.8/0.4 um in two fingers took the latter to
2.96 fF (schematic). The noise stayed under 2.1 e- on the schematic.
The drawn pixel adds its wiring and reads 3.22 to 3.40 fF (CI run,
extracted), so the row stays open with the attempts recorded on it.
