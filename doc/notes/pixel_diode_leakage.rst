Kit antenna diode leaks at the photodiode
=========================================

A dantenna diode of 0.15 x 0.34 um was tried on pd as the transfer gate's
source junction. In the transfer run at typical every row then moved about
20,000 e-. An operating point of the diode alone at 1.5 V reverse read
114 pA, which comes from the soft breakdown terms of the model and is far
above a real junction of that size. The junction is now modelled, where one
is needed, by the drain or source area of an sg13_hv_nmos, whose PSP junction
leaks a few fA.

The figures come from the transfer bench at typical and from an operating point of the diode alone, both on the schematic netlists.
