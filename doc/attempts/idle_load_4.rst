Idle column bench, attempt 4
============================

Model: the extracted pixel of attempt 3 with fb opened in the idle state as
well as az, so that the fb switch's channel and inn leave the column and
only the drains of M2, M4 and fb stay on it. This is the idle state of the
first plan.

Result (signoff sim signoff/channel.toml idle_column --corner slow_hot, on a
copy of the project whose idle_column bench drives fbb high, extracted
pixel): 1.58 fF with the column at 2.8 V, but 3.86 fF at 2.0 V and 1.17 uA
into a column at 1.5 V, against 0.01 uA. With fb open, inn floats behind two
open switches and M2 conducts from the floating tail into a low column, so
the idle state keeps fb closed and the idle load stays at about 3.3 fF, the
floor that attempt 3 gives for 0.3 um switches.
