============================
PGA reset-phase phase margin
============================

The first PGA had a nulling resistor of about 7.7 kohm (rppd, 0.5/15 um) and
hold switches of 1/0.5 um (NMOS) and 2/0.5 um (PMOS). ``pga_loop`` at fast_hot
gave 61.5 deg in the reset phase at 11.6 MHz, inside the 60 deg limit by only
1.5 deg, while the amplify phase had 78 deg.

In reset the OTA is a follower loaded by the hold capacitor and by C1 through
the column, so its second pole is lowest there, and fast_hot has the least
gm in xm6 for the load. A resistor only about 1.4 times 1/gm of xm6 left the
zero too high to help.

The resistor was lengthened to 0.5/25 um (about 13 kohm), which puts the zero
near 35 MHz, and fast_hot rose to 70.8 deg. The narrower hold switches chosen
for droop add series resistance to the 1 pF load, and with both changes the
worst corner is fast_hot at 78.6 deg.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.
