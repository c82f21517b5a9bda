=====================
Hold switch and droop
=====================

The first hold switches were 1/0.5 um (NMOS) and 2/0.5 um (PMOS).
``hold_droop`` at fast_hot gave a droop of 0.70 mV in 30 us against the
1 mV limit, on lr (held at 0.3 V while the PGA output sat at 2.8 V), and a
pedestal of 5.7 mV.

The droop came from the subthreshold current of the open NMOS, whose source
is the held node at 0.3 V with its gate at vss and 2.5 V across it. The other
three samples drooped by less than 0.1 mV.

The NMOS was made 0.5/1 um and the PMOS 1/0.5 um. Droop at fast_hot fell to
0.35 mV and the pedestal to 3.3 mV, with no loss of settling.

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.
