=====
Pixel
=====

1. Design
=========

``spice/pixel.spice`` is a five-transistor OTA of sg13_hv devices with its
switches. The NMOS pair (1.6/0.5 um, two fingers each) has fd on M1 and
inn on M2. The PMOS mirror (0.8/0.4 um, two fingers) takes its diode on
the M1 side, so the column follows out = A (fd - inn). A select switch
(0.6/0.5 um) joins the tail to the column bias's 10 uA sink. Nothing is
added on fd: its open-loop capacitance is the pair's gate, the switches'
junctions and the wiring, 2.2 fF on the drawn pixel.

The reset is a CMOS pair of the least drawable devices, a PMOS (0.3/0.4 um)
in its own n-well at vrst and an NMOS (0.3/0.45 um) that shares the
transfer gate's fd diffusion. The NMOS is off over most of the rst swing at
vrst = 2.45 V, so it gives back the overlap charge that the PMOS's gate puts
on fd, and fd leaves reset 7 to 31 mV above vrst. The PMOS's drain junction
then sits near zero bias in a dark row. The transfer gate (0.3/0.45 um) has
the photodiode as its source and is driven to vtg = 2.7 V. The fb and az
switches are PMOS (0.3/0.4 um), and the auto-zero capacitor is an NMOS of
6.5/6.5 um, about 200 fF.

The main figures on the extracted core are given in the following table.
Each comes from the run that the README's results table names.

======================================  ==================
Figure                                  Value
======================================  ==================
Open-loop gain A, secant of 200 e-      20 to 24
Open-loop C_FD                          2.1 to 2.4 fF
Gain ratio, high to unity               17.7 to 20.7
High-range noise, CDS at 9 us           1.6 to 2.4 e- rms
fd leakage, dark row, fast_hot          26 fA
fd-to-column coupling (A - 1) Cc        2.5 to 2.7 % of C_FD
======================================  ==================

2. Ports
========

The ports of ``pixel`` are listed in the following table.

=======  ======  ==================================================
Port     Dir     Use
=======  ======  ==================================================
vdda     supply  analog supply, 3.0 to 3.6 V
vss      supply  ground and substrate
vrst     in      fd reset level, 2.45 V, and the reset PMOS's n-well
pd       in      photodiode, the transfer gate's source
out      out     column line
coltail  in      column bias sink
sel      in      row select, high selects
tx       in      transfer gate, 0 to vtg
rst      in      reset NMOS gate, high resets
rstb     in      reset PMOS gate, low resets
fbb      in      feedback switch, low closes
azb      in      auto-zero switch, low closes
=======  ======  ==================================================

3. Layout
=========

``layout/pixel.py`` draws the cell from the kit's PCells. The pair is drawn
xm2 xm1 xm1 xm2 between dummies, so the two xm1 gates are joined on the
centre line and fd is one short Metal1 strip from their poly bar down to the
shared drain of the transfer gate and the reset NMOS. vss metal runs
between fd and the out and mir drains. The photodiode joins the transfer
gate's source contact directly, because any run of pd beside tx lets the
gate's edge drag charge out of an empty photodiode. The cell is shown in
``doc/pixel_layout.png``, made by ``layout/plot.py`` from the GDS that
``make layout`` writes.
