Crossed corners
===============

Each block's shortest bench was run at the crossings that the
specification's ranges allow, with the channel's cells (the drawn core and
blocks from their extraction, the PGA's loop bench and the periphery on
their schematics). The corners are given in the following table.

==============  =======  ======  ======  ==========
Corner          Process  Supply  Temp    Passives
==============  =======  ======  ======  ==========
ss_bcs          ss       3.0 V   105 C   bcs
ff_wcs          ff       3.6 V   -40 C   wcs
sf_hot          sf       3.0 V   105 C   wcs
fs_cold         fs       3.0 V   -40 C   wcs
ff_lowv_hot     ff       3.0 V   105 C   bcs
ss_highv_cold   ss       3.6 V   -40 C   wcs
==============  =======  ======  ======  ==========

The benches were pixel_loop, pga_loop, idle_column, hold_droop, lvlshift
at both logic supplies and core_ratio. Two cases failed on the first runs
and were mended, and all are kept as rows of ``signoff/crossed.toml``, which
CI runs.

- The core's ratio bench stopped on a timestep at ff_wcs, fs_cold and
  ss_highv_cold during the priming transfer (see the note on it). The core
  rig's solver settings were changed, and the gain ratio reads 18.5 to 24.6
  at the crossings (signoff run, crossed, CI run).
- An unselected pixel loaded the column with 3.01 fF at ff_lowv_hot on the
  schematic, which the narrower mirror took to 2.96 fF. On the extracted
  pixel it reads 3.22 to 3.42 fF at the crossings, as it does at the five
  corners, and stays on the pending list with the channel's row.
- Every other row holds: phase margins of 91.2 deg (pixel) and 79.4 deg
  (PGA) at worst, hold droop 0.38 mV, no level-shifter error, column room
  0.14 V at ff_lowv_hot, and 0.61 V of room to the PGA's clip at fs_cold.

With the ratio bench's row histories, each packet read against the
same rows without it, the crossed run reads a gain ratio of 19.5 to 26.2
after lit rows, 18.1 to 27.8 after an overload and 22.7 to 27.3 after the
power-up reset at the cold crossings. After darkness 26 to 67 e- of the 200 e- packet reach fd, and
after the power-up reset 80 to 83 e- at the 105 C crossings, so no ratio
is read there, as at the five corners. The room to the PGA's clip is
0.59 V at fs_cold, and the idle pixel's load is unchanged at 3.22 to
3.42 fF (signoff run of signoff/crossed.toml, clean-clone CI run).

The noise bench runs at the crossings too, with vrst at its reference and
the switches driven through the channel's kit buffers and level shifters.
It reads 1.53 e- (ff_wcs) to 2.59 e- (ss_bcs) against the 3 e- limit, with
fd in the dark row 41 mV below to 3 mV above vrst (signoff run of
signoff/crossed.toml, clean-clone CI run).
