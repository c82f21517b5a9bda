Bench photodiode lag
====================

Above its pinning level the bench photodiode is a node of about 0.16 fF
(the transfer gate's overlap and the well's), and 0.3 to 0.35 fF once the
gate's drawn source junction and wiring are on it. Every transfer pulse
drains that node a little further along the gate's subthreshold curve, by
C nVT ln((k + 1)/k) at the k-th row after a lit row. On the drawn core,
with pd still run to the core's edge, a dark row right after a lit row
moved about 85 e- (noise bench's transient, typical, extracted). With pd
labelled in place and the photodiode emptied at power-up, 2,000 e- never
left it, because the gate's edge lifted the node above its own channel
(core_ratio bench, typical, extracted).

Three changes were tried. A negative capacitor that cancels part of the
gate's overlap cut the lag by a third at most and over-corrected at full
cancellation. A second transfer pulse in each idle phase, with fd in
reset, removed the lag but left the next packet to refill the drained
node, so a 200 e- packet read 44 % low. A bench switch that holds pd at
vrst until the supplies are up leaves the photodiode empty above the
gate's channel, and it is kept: dark rows read before any packet show no
lag (-11.8 to 4.6 mV of high-range output over the channel bench's eleven
runs, extracted core), and a 6,000 e- priming packet fills the node before
a measured packet. The pd label of the drawn core sits on the
transfer gate's source contact, because an earlier core that ran pd 40 um
beside tx to its edge put 2.2 fF from tx on pd and no packet moved at all.

The runs named are of the core_ratio bench on the core rig at reltol 1e-4 unless another bench is named.

This note describes the earlier bench photodiode, a kit NMOS well. It was
replaced by a charge-state model with 1 aF above its pinning level, which
starts empty at power-up with no switch on pd, and the transfer gate's
source island was drawn at its least. What stays is the island's own lag,
measured by the dark_after_lit bench (the note on lag and transfer share
after lit rows).
