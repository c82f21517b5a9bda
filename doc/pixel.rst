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
junctions and the wiring, 2.34 to 2.63 fF on the drawn pixel.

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
Open-loop gain A at the held level      21 to 27
Open-loop C_FD                          2.34 to 2.63 fF
Gain ratio, high to unity               19.6 to 26.0
High-range noise, CDS at 9 us           1.59 to 2.46 e- rms
fd leakage, dark row, fast_hot          25.8 fA
fd-to-column coupling                   none extracted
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

``layout/pixel.py`` draws the cell from the kit's PCells. The mirror sits
at the bottom beside the vdda rail, the fb and az switches above it, then
the pair and the fd cluster at the top under the vss rail. The pair is drawn
xm1 xm1 xm2 xm2 and the mirror xm3 xm3 xm4 xm4 between dummies, so the xm2
and xm4 drains are each one shared diffusion on a single straight column
line, with the switches' column strip on the same line, and the column
leaves through a 2 um riser at the bottom. fd is one short Metal1 strip from
the xm1 gates' poly bar up to the shared drain of the transfer gate and the
reset NMOS, and no column wire comes above the pair. The photodiode joins the transfer
gate's source contact directly, because any run of pd beside tx lets the
gate's edge drag charge out of an empty photodiode. The cell is shown in
``doc/pixel_layout.png``, made by ``layout/plot.py`` from the GDS that
``make layout`` writes.
