====================================
PGA loop testbench operating point
====================================

The first ``pga_loop`` runs reported a loop gain of -150 dB at 10 Hz and no
unity-gain frequency. The operating point had failed, ngspice had fallen back
to a transient operating point, and with the 1 GH break and the 1 F coupling
the inverting input had never left 0 V. The loop-broken copy then sat at
3.28 V while an intact PGA in the same deck sat at 1.70 V.

The cause was the hold bank. Its three held nodes are connected only through
open switches, and on leakage alone gmin and source stepping failed. A run
with a plain 1 pF load in place of the bank converged. Shunts of 1 Tohm to
vss fixed typical but not fast_cold, and a global rshunt of 1e13 ohm left
both fast corners failing.

Each held node is now tied to vcm through 1 Gohm. It is behind an open
switch, so it does not load the loop. Every corner converges, and the testbench
prints rig_error_mv, the DC difference between the broken loop and the intact
PGA, which reads below 0.1 uV at every corner.

The first slow_cold run also gave an amplify phase margin of 443 deg, since
the continuous phase (cph) was one turn off at the crossover. The testbench
now takes the wrapped phase at the crossover and places it in (-360, 0].

The figures in this note come from signoff sim runs of the benches it names, on the schematic netlists.
