* ============================================================================
* photodiode.inc   pinned photodiode, bench-only charge-state model
* ============================================================================

* This is a testbench model of a pinned photodiode and no part of the IP.
* It holds the packet as a charge state. v(stored) is the electron charge in
* the well in fC (1 V for 1 fC), and the pd node follows it:
*
*   v(pd) = vpin - Q / cwell        Q > 0, a filled well
*   v(pd) = vpin - Q / cfree        Q < 0, an empty well pulled up
*
* An empty diode therefore sits at its pinning level vpin and has almost no
* free capacitance above it (cfree = 1 aF, under 0.01 e- for 10 mV), so a
* transfer gate that drains an empty diode finds nothing to drain. Every
* charge that the gate or the photocurrent moves passes the ammeter vwell,
* and the well holds exactly its integral.
*
* cwell sets the full well. Near 0 V the gate's off barrier (tx at 0 V)
* gives way, so a larger packet spills over the gate into fd, at 1.14 V
* (fast_hot) to 1.51 V (slow_cold) below vpin = 1.2 V. cwell is set so that
* the full well stays above the unity full scale of 8,000 e- at fast_hot,
* which leaves about 10,800 e- at slow_cold (photodiode bench). The
* smoothing width of 0.5 e- keeps the knee at vpin differentiable for
* Newton.
*
* The model starts empty at its pinning level from power-up. While empty is
* high (an ideal switch, part of this bench model), the charge state is held
* at zero, so the supplies' ramp charges pd's own capacitance from vpin and
* leaves nothing in the well. A deck that needs an operating point keeps
* empty high.
*
* The integrator is 1 nF fed at a million times the well current, so that
* its charge lies far above chgtol and the truncation error check holds the
* knee at vpin to a fraction of an electron. On a 1 fF integrator the check
* never acted, and at reltol 1e-3 a large packet crossed the knee a few
* electrons too far. The island, 250 times cfree, followed that overshoot
* past the gate's channel potential, by 0.22 V after a 6,000 e- row
* (channel bench, typical).

.param vpin = 1.2

.subckt photodiode pd vss vpin empty
.param cwell = 1.15f
.param cfree = 1e-18
.param width = {0.5*1.602e-19}

vwell   pd      well    0
bwell   well    vss     v = v(vpin, vss)
+       - v(stored, vss) * 1e-15 / cwell
+       + (1e-15 / cfree - 1e-15 / cwell) * (max(-v(stored, vss), 0)
+         + width * 1e15 * ln(1 + exp(-abs(v(stored, vss)) / (width * 1e15))))

fstore  stored  vss     vwell   1e6
cstore  stored  vss     1n
sempty  stored  vss     empty   vss     photodiode_empty
.model photodiode_empty sw (vt=0.5 vh=0.1 ron=1 roff=1e18)
.ends
