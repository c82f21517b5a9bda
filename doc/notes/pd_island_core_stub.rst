pd wiring tripled by the core's port stub
=========================================

The core labelled pd at the end of a 0.5 um Metal1 stub that ran left from
the pixel's pd pad, under the tx contact's Metal1 pad and beside its Metal2
riser. In the core's extraction pd then carried 60 aF to tx and 45 aF to
vss, against 19 aF and 26 aF in the pixel's own extraction, and 141 aF of
wiring in all (``signoff run signoff/core.toml``, netlist of core).

The core now labels pd on a copy of the pixel's pad, so no metal is added,
and the pixel draws pd as one Metal1 pad of the area rule's 0.09 um2 over
the source diffusion, with the tx contact moved 0.5 um up and left of it.
The wiring on pd in the core's extraction fell to 61 aF (8 aF to tx, 29 aF
to vss, 15 aF to fd, 9 aF to the tail). DRC, LVS and extraction pass.
