===================================
PGA loop testbench and its cells
===================================

The first ``pga_loop`` deck instantiated only ``pga_ota`` and
``pga_feedback`` and failed at once with "unknown subckt". signoff includes
``spice/CELL.spice`` only for cells that the deck instantiates by name, and
the deck never named ``pga``.

The testbench now also holds an intact ``pga`` in reset with the same
surroundings. It brings in the file, and its output level is the reference
for rig_error_mv.

The behaviour was seen in signoff sim runs of the pga_loop bench.
