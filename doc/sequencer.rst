==========================
Row sequencer phases
==========================

1. Design
=========

``rtl/row_sequencer.sv`` counts 400 clocks of 100 ns for each 40 us row. A row
begins on the clock edge that finds start high while the sequencer is idle, and
rows follow back to back while start stays high. Every control is the output of
a flip-flop whose input decodes the next count, so the controls change on clock
edges only. An asynchronous low on rst_n returns the sequencer to its reset
state, which is the idle state with tx closed. The transfer gate then drains
its source island into fd, which is held in reset, so the first row finds
the island as every later row does. rst_n must stay low for one row (40 us)
after the supplies are up (``doc/notes/small_packet_power_up.rst``).

A control is 1 when its switch is closed. A hold control is 1 while its
capacitor tracks, and the sample is taken on its falling edge. A switch that
closes after another one opens waits exactly one clock.

2. Control edges
================

The following table gives the closed (or tracking) interval of each control,
in microseconds from the start of the row. From 36.2 us to the next row the
sequencer is in its idle state (sel 0, rst 1, az 0, fb 1, tx 0, pga_rst 1, no
hold tracking).

========  ==========================================
Control   Closed or tracking (us)
========  ==========================================
sel       0 to 36.1
rst       idle to 4.0, 27.1 to 29.0, 36.2 to idle
az        0 to 21.1
fb        idle to 5.0, 21.2 to idle
tx        12.1 to 14.0
pga_rst   idle to 11.0, 21.2 to 26.0, 36.2 to idle
hr        11.2 to 12.0
hs        19.0 to 21.0
lr        26.2 to 27.0
ls        34.0 to 36.0
========  ==========================================

tx closes at 12.1 us and rst at 27.1 us because hr and lr open on the clock
before, and sel opens at 36.1 us, one clock after ls is taken, so that the
unity reset sample never sees the column move. The idle state keeps fb
closed and az open, unlike the first plan (fb open, az closed). With inn held
at its auto-zero level an idle pixel's M2 conducts from vdda into a column
below about 1.7 V (1.55 uA at 1.5 V, typical), while with inn on the column
it cannot. tx opens at 14.0 us, so the high signal keeps its full 7 us to settle.

az opens at 21.1 us, one clock after hs is taken. Its charge lands on inn,
which the open loop multiplies by A into the column, and the level shifters
of az and hs do not order their edges within a clock, so opening both on the
same edge would let that step into hs. fb and pga_rst then close at 21.2 us.

3. Co-simulation
================

``rtl/sequencer_cosim.sv`` wraps the sequencer with one input vector
``din[2:0] = {start, rst_n, clk}`` and one output vector
``dout[9:0] = {ls, lr, hs, hr, pga_rst, tx, fb, az, rst, sel}``, because
``ngspice vlnggen`` reorders the ports of the top module. ``make cosim`` builds
``build/cosim/sequencer_cosim.so``. ``benches/sequencer.inc`` buffers clk, rst_n
and start with sg13g2_buf_1 cells on vddd, passes them through an adc_bridge at
vddd/2 into d_cosim, and returns the controls through a dac_bridge at vddd
levels. Each bridge adds 1 ns, and the controls follow the analog clock edge by
about 2.8 ns at the typical corner (a one-row ngspice run of the sequencer
with its kit input buffers, schematic).

4. Verification
===============

``benches/logic_tb.sv`` drives the sequencer around the channel model for
five rows, back to back and after idle gaps. It compares every control at
every clock with the specified phase table, allowing
only the one-clock shifts that the non-overlap rule needs, checks that each
hold control tracks inside its phase after pga_rst has fallen and falls at
its sample instant, and checks the held outputs of dark and 200 e- rows
against the model's own equations. ``benches/reset_tb.sv`` holds rst_n low
with the clock running, releases it, and counts every output bit that is
not 0 or 1 on each clock from reset through two rows. ``benches/logic.py``
runs both in Icarus and prints bench_errors and unknown_outputs, both 0
(logic bench, CI run).

``flow/run.py`` takes the sequencer through the stock OpenROAD flow with
the kit's sg13g2_stdcell library, a 100 ns clock, slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty and a 5 % derate, and times the routed design
at both corners with its extracted parasitics. The worst setup slack is
77.5 ns and the worst hold slack 0.106 ns, at an output, with no routing
or DRC violation (flow bench, CI run). The flow's own ``make lvs`` is not
called.

