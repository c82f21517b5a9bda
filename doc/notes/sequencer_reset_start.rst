====================================
Sequencer reset at time zero
====================================

In the one-row run of ``benches/sequencer.inc`` the ten controls read 0 until
the first rising clock edge at 50 ns, although rst_n was held low from time 0.
rst, az and pga_rst then rose to their idle level.

The Verilator model only evaluates when an input changes, and an input that is
low from the start never makes the falling edge that the asynchronous reset
waits for. The first clock edge runs the always_ff block, which sees rst_n low
and loads the idle state.

No change was made to the logic. A testbench must hold rst_n low across at
least one rising clock edge, or drive it high and then low, before the analog
blocks rely on the idle state.

The output levels were read from a one-row run of the co-simulated sequencer in ngspice, before any analog block was attached.
