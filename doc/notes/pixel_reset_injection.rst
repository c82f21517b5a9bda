Reset switch lifts fd and the column
====================================

The first whole-channel runs (channel bench, typical, schematic) showed fd at
2.69 V in the high range with vrst at 2.5 V, and the column at the end of
the high reset phase near 2.65 V, above the 2.6 V that a 3.0 V supply
leaves. The 0.3/0.6 um reset PMOS puts part of its channel charge and its
overlap charge on fd when rstb rises, about 190 mV on 4 fF. The switch is
now 0.15/0.4 um, and the ratio bench reads the column at 2.52 to 2.58 V over
the corners, with 71 mV of room at slow_hot.

The 0.15 um switch could not be drawn, and with the MIM capacitor gone the
lift doubled. The reset is now a CMOS pair of 0.3 um devices (see the note
on the CMOS reset).
