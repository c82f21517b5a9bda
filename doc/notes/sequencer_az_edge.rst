Auto-zero opened on the high signal's sample edge
=================================================

The sequencer opened az on the clock edge that takes hs (21.0 us), and fb
closed one clock later. With the loop open, az's channel charge lands on
inn and the open loop multiplies it by A into the column, while the hold
switch of hs is opening on the same edge through its own level shifter,
whose edge is not ordered against az's within a clock. The simulations
did not show it, because the core rig drives both gates from identical
sources and the model bench's dark rows agree with the transistors within
3.7 mV at every corner (model bench, CI run, extracted core), but nothing kept
the order. az now opens at 21.1 us and fb and pga_rst close at 21.2 us,
in the sequencer and in the core rig alike. The channel model keeps inn
on its own node for the one clock with both switches open, where its
first cut drove the column to its low clip.
