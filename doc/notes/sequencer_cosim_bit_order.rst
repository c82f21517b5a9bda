=====================================
Sequencer co-simulation bit order
=====================================

The first one-row run of ``benches/sequencer.inc`` (a deck of one row at the
typical corner, outside signoff) left sel, rst, az, fb and pga_rst low for the
whole row, while tx and the four hold controls rose with start and stayed high.

The cause is the port mapping of the Verilator shim that ``ngspice vlnggen``
compiles into the library. It maps the node list of a d_cosim vector from the
most significant bit down, so input node 0 is ``din[2]`` and output node 0 is
``dout[9]``. The first netlist listed the nodes from bit 0 up, which drove start
into the clock input and read the controls in reverse.

The nodes are now listed as ``[start rst_n clk]`` and
``[ls lr hs hr prst tx fb az rst sel]``, which is the order of the concatenations
``{start, rst_n, clk}`` and ``{ls, ..., sel}``. The rerun gives every edge at its
planned time.

The edges were read from a one-row run of the co-simulated sequencer in ngspice, before any analog block was attached.
