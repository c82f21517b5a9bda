Idle column bench, attempt 2
============================

Model: the first drawn pixel, extracted, with fd in the middle of the pair
(xm2 xm1 xm1 xm2), vss fences beside fd and the column riser run 7 um down
the cell on Metal3.

Result (idle_column bench, five corners, extracted pixel): 5.1 to 5.4 fF.
The extraction put 3.0 fF of wiring on the column node (0.88 fF to vss,
0.43 fF to vdda and the rest to the nets beside it), and the xm2 and xm4
drains each had two diffusions at the row ends instead of one shared drain.
