* ============================================================================
* photodiode.inc   pinned photodiode model for the testbenches
* ============================================================================

* The storage well is the inversion channel of an NMOS whose source is pd. It
* holds 9.4 fF at 0.6 V and 5.9 fF at 1.1 V, and collapses to 0.15 fF above
* the pinning level vpin - Vt, 1.2 to 1.3 V at typical with vpin = 2.0 V. A
* 10,000 e- packet takes pd about 0.28 V below its empty level.
*
* Above the pinning level pd keeps only the well's source overlap and the
* transfer gate's overlap, which the gate's subthreshold creep still drains
* from row to row. The drain sits on its own node, which the channel cuts off
* together with its overlap. The junction areas are set near zero because a
* pinned diode has no n+ region on its storage node.

.subckt photodiode pd vss vpin

xrpin   vpin    gate    vss             rppd         w=0.5u  l=20u $ keeps the well gate quiet
xwell   pd      gate    stub    vss     sg13_hv_nmos w=0.15u l=16u $ 2.4 um2, about 10 fF when full
+       as=1e-49 ad=1e-49 ps=1e-43 pd=1e-43

.ends
