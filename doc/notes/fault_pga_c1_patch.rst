C1 fault patch that cut the inv node
====================================

The first cut of the planted fault that draws C1 as one unit removed the
second unit from the layout script together with its share of the inv
Metal5 bar. That bar also carried inv to the PGA's reset switch, so LVS of
pga and core failed with inv split in two (signoff run of signoff/core.toml
--only lvs on a patched copy), the extraction lost its schematic net names,
and the model bench stopped on the noise bench's operating-point check
instead of reporting a figure. A crash is no catch. The patch now only
skips drawing the unit and keeps its plate wiring, as a slip in the script
would. LVS then matches on the patched copy, and the model bench reads
99.1 % against the 3 % limit (model bench, typical, patched copy,
extracted core). CI plants it and finds it caught.

The model now takes the PGA's gain from a run of the PGA and hold bank
alone, so the model agrees with the patched transistors (2.8 % at
typical) and the fault is caught by the pga_gain row instead: 1.004
against 1.96 to 2.04 (model bench at typical on a patched copy, extracted
core).
