Model settling from the open-loop AC
====================================

The model's open-loop time constant was first taken from the -3 dB point
of the column's response to fd in the held core's AC analysis: 0.62 us at
typical and 0.70 us at slow_hot, against 1.02 us that the settling bench
fits at slow_hot (signoff sim of the model bench at each corner, extracted core). The column
moves fd by about 1.1 % of its own step after the transfer, so fd keeps
falling while the column settles (fd probe of the 200 e- row, typical,
extracted core). No capacitor between fd and the column is extracted, so
the path runs through the pixel's devices. That positive feedback of A
times 1.1 % slows the step by about 1.4, and the ratio of column to fd in
an AC analysis divides it out. The bench then took tau from the column of
the compared 200 e- row at 16, 17 and 18 us, which tied the model to the
row that it was compared with. It now takes tau from the same three
instants of the test-charge row of ``benches/model_block.sp``, where a
charge of the packet's size lands on fd just after the transfer gate
falls, so the column settles from the same clip: 0.86 us at typical and
1.02 us at slow_hot (signoff sim of the model bench at each corner,
extracted core). The secant gain and C_FD as charge over step are read
after the column has settled, so they hold the same feedback.
