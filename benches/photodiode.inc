* ============================================================================
* photodiode.inc   pinned photodiode model for the testbenches
* ============================================================================

* The storage well is the inversion channel of an NMOS whose source is pd. It
* fills from the pinning level vpin - Vt (1.15 to 1.3 V with vpin = 2.0 V)
* down to about -0.27 V, where the transfer gate's off barrier gives way, so
* a larger packet spills over the gate into fd and the well keeps its full
* charge: about 9,800 e- at typical, 10,300 e- at slow_cold and 8,900 e-
* at fast_hot, near the unity range's full scale on the drawn core.
*
* Above the pinning level pd keeps only the well's source overlap and the
* transfer gate's overlap, about 0.16 fF, which the gate's subthreshold
* current drains further at every transfer. A real pinned diode has no such
* charge, so the row after a lit row reads this model's lag as a dark
* level that falls off as 1/k over the k rows that follow. The drain sits on
* its own node, which the channel cuts off together with its overlap. The
* junction areas are set near zero because a pinned diode has no n+ region
* on its storage node.

* At power-up the well gate's ramp fills the well through the transfer
* gate's drawn source junction, so an ideal switch, a part of this bench
* model and not of the IP, holds pd at vtop until the supplies are up and
* leaves the photodiode empty above the gate's channel. The first packet
* then fills the empty node down to the channel before any of it moves.

.subckt photodiode pd vss vpin empty vtop

sempty  vtop    pd      empty   vss     photodiode_empty
.model photodiode_empty sw (vt=0.5 vh=0.1 ron=1k roff=1e18)

xrpin   vpin    gate    vss             rppd         w=0.5u  l=20u $ keeps the well gate quiet
xwell   pd      gate    stub    vss     sg13_hv_nmos w=0.15u l=1.8u  $ full well of 8,700 to 10,600 e- over the corners
+       as=1e-49 ad=1e-49 ps=1e-43 pd=1e-43

.ends
