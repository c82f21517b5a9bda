===========
Column PGA
===========

1. Design
=========

``spice/pga.spice`` is a two-stage Miller OTA in switched-capacitor feedback at
a gain of 2. The first stage is an NMOS pair (4/1 um) with a PMOS mirror load
(4/1 um) on a 10 uA tail made of two cascoded bias units. The second stage is
a 24/1 um PMOS common source, six mirror devices wide, on a 30 uA sink of six
bias units. The sink carries no cascode, so the output reaches 0.3 V. A bias
unit is an sg13_hv_nmos of 2/2 um on vbn, with a 2/1 um cascode on vbc in the
tail, and every unit is its own instance.

The non-inverting input is vcm. C1 (400 fF, two 200 fF cap_cmim units) runs
from the column to the inverting node inv, and C2 (200 fF) from inv to out. A
CMOS reset switch (4/0.5 um each side) shorts C2 while prst is high. During
reset out and inv sit at vcm plus the offset, and C1 holds the column level.
After release out moves by -(C1/C2) times the change of the column, and the
offset and the switch's injection are common to both samples of a range.

Compensation is a 600 fF cap_cmim Miller capacitor with a 13 kohm rppd
nulling resistor. The resistor puts the zero in the left half plane near
35 MHz, above the reset-phase crossover. The series resistance of the hold
switch with its 1 pF adds a further load zero, which the loop benefits from.

The amplifier (``pga_ota``) and its feedback (``pga_feedback``) are separate
subcircuits inside the file, joined at inv by ``pga``. The loop testbench
instantiates the two parts with its break at inv, so it measures the same
devices as the cell.

The ports of ``pga`` are listed in the following table.

======  ======  ==============================================
Port    Dir     Use
======  ======  ==============================================
vdda    supply  analog supply, 3.0 to 3.6 V
vss     supply  ground and substrate
vcm     in      reference, 1.7 V
in      in      column
out     out     output to the hold bank, 0.3 to 2.8 V
vbn     in      bias unit gate from colbias
vbc     in      cascode gate from colbias
prst    in      reset switch, NMOS gate, high in reset
prstb   in      reset switch, PMOS gate, low in reset
======  ======  ==============================================

2. Results
==========

``benches/pga_loop.sp`` breaks the loop at inv with a 1 GH inductor and
injects through 1 F, in reset and in amplify, with the column on 300 kohm and
1 pF and the hold bank as load (hr tracking). A 1 TH inductor from out to inv
holds the amplify-phase operating point at the level of the last reset. The
same testbench checks that the broken loop sits at the DC level of an intact
``pga``. The following table lists its figures (schematic).

=========  ========  ========  ========  ========  ========
Corner     PM reset  PM ampl.  UGF rst   UGF ampl  DC gain
           (deg)     (deg)     (MHz)     (MHz)     (dB)
=========  ========  ========  ========  ========  ========
typical    86.3      87.9      12.1      5.5       84.7
slow_cold  95.3      92.3      12.9      5.5       84.2
slow_hot   87.0      88.7      9.2       4.1       83.6
fast_cold  83.5      87.1      15.7      7.1       85.4
fast_hot   78.6      84.5      11.5      5.4       84.8
=========  ========  ========  ========  ========  ========

With the column driven through 2 kohm in place of 300 kohm (C1 to ground in
the reset phase), a typical run gave 83.9 deg in reset.

Settling is taken from ``benches/hold_droop.sp``, where a second PGA sees a
-0.55 V column step through 2 kohm with hs tracking. The time to 0.5% of the
1.1 V output step and the closed-loop gain are given in the following table.

=========  ===========  ========
Corner     Settle (ns)  Gain
=========  ===========  ========
typical    182          1.9996
slow_cold  203          1.9992
slow_hot   271          1.9980
fast_cold  149          1.9997
fast_hot   176          1.9995
=========  ===========  ========

At fast_hot the second stage draws 33.7 uA and each input device 5.0 uA.
