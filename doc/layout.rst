==========
Drawn core
==========

1. Floorplan
============

``layout/core.py`` places the four blocks of the signal path as one cell,
core, and wires them with straight runs. The pixel sits at the top of the
column line, the column bias beside the line, then the PGA, mirrored so
that its input faces the pixel's output and its output lands on the hold
bank's input, and the hold bank at the bottom. The hold bank's four nodes
are shielded from each other by grounded TopMetal1 between the plates and
grounded lines between their tracks and buses, which took the crosstalk
between held nodes from 2.4 to 4.1 fF down to a few aF. vss and vdda run as Metal4
straps on the right with a via stack onto every block's Metal1 rails. The
core measures 94 by 164 um and is shown in ``doc/core_layout.png``, made by
``layout/plot.py``.

Each block has its own script, ``layout/pixel.py``, ``colbias.py``,
``pga.py`` and ``hold.py``, with a PORTS table in its own coordinates.
``layout/kit.py`` holds the layer table and the few drawing primitives
they share. ``make layout`` writes every cell to ``build/layout``, and the
GDS is never committed.

2. Matching
===========

The matched devices are drawn as follows.

==========  =========================================================
Block       Matching
==========  =========================================================
pixel       pair xm1 xm1 xm2 xm2 and mirror xm3 xm3 xm4 xm4 with shared
            drains, dummies at both ends, one gate orientation
pga         pair and mirror xm1 xm2 xm2 xm1 with dummies; C1, C2 and the
            Miller capacitor from one 200 fF cap_cmim unit, C1 and C2 in
            one row
hold        16 units of 250 fF in a common-centroid array, each node with
            one unit in every row and column, hr beside hs and lr beside ls
colbias     reference and output units in one row with dummies, cascodes
            likewise
==========  =========================================================

3. Sign-off
===========

``signoff/core.toml`` (kind analog) judges DRC and LVS of core and of each
block, extracts them, and holds the gain ratio on the core alone with its
switches driven from the testbench. ``signoff/channel.toml`` simulates the
extracted core in every bench that includes it. The PGA's own loop bench
breaks the loop between its two subcircuits, which a flat extraction does
not keep, so that bench takes the PGA's schematic.

One layout fault is planted: the column line carried on up through the
pixel to its top edge along the centre line, as the next pixel of a column
would take it, straight over the fd strip. It adds 25 aF from fd to the
column, which the extracted_pixel bench reads as 30 % of C_FD against the
5 % row (slow_cold, extracted, on a patched copy). CI plants it and finds it
caught.
