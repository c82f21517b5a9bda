Unselected pixel conducts into a low column
===========================================

The idle_column bench first read -8 fF at a column level of 1.5 V. In the
idle phase with fb open and az closed, fd is held at vrst (2.5 V) and inn at
the stored auto-zero level (about 2.5 V), and sel only cuts the tail from
coltail. With the column at 1.5 V, M2 turns on with the column as its source,
and current flows from vdda through M3, M1 and M2 into the column: 1.55 uA at
typical, 0.24 uA at slow_cold and 3.8 uA at fast_hot.

The idle state is now fb closed and az open, with reset closed. M2 is then
diode-connected to the column and cannot conduct towards it, and the bench
reads at most 1.4e-4 uA (fast_hot). This state hung 3.4 fF on the column at
typical with the first sizes, above the 3 fF budget. The fb switch carries
its whole channel on the column, so it became a minimum device (0.15/0.4 um,
-0.9 fF), the az switch likewise, and M3 and M4 use two fingers with a shared
drain. The bench now reads 2.52 to 2.76 fF over the corners, taking the worst
of the column at 1.5, 2.0 and 2.8 V.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.
