Idle column bench, attempt 1
============================

Model: schematic pixel with every switch at the least drawable 0.3 um. The
pair went from 2.4 to 1.6 um in two fingers with a shared drain, the select
switch from 1.4 to 0.6 um and the mirror to 0.8/0.4 um in two fingers.

Result (idle_column bench, five corners and the crossed corners,
schematic): 2.76 to 2.98 fF, and 2.96 fF at ff, 3.0 V and 105 C, against
3.43 fF before the resizing. The fb switch, closed in an unselected pixel,
puts its whole channel (0.55 fF) on the column, and inn, which follows the
column through it, brings M2's gate and the tail node behind it.
