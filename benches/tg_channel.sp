* ============================================================================
* tg_channel.sp   transfer gate channel potential at vtg
* ============================================================================

* The channel potential is taken as the pd level at which the gate, at vtg
* with its drain at 2.45 V, still carries 10 pA. A 2 us transfer drains the
* source island to about that level (0.2 fF over one nVT in 2 us is 3 pA).
* It must lie below fd at the unity full scale, fd released near 2.45 V and
* 0.7 V down, and above the photodiode's pinning level.

.include $ROOT/benches/photodiode.inc

.param vrst = 2.45 vtg = 2.1 swing = 0.7
.csparam vrst = {vrst}
.csparam vpin = {vpin}
.csparam swing = {swing}

vtx     tx      0       {vtg}
vfds    fd_s    0       {vrst}
vfd     fd_s    fd      0
vpd     pd      0       1.0

* the gate as drawn
xmtx    fd      tx      pd      0       sg13_hv_nmos w=0.3u l=0.45u
+       as=0.102p ps=1.28u ad=0.051p pd=0.64u

.control
set num_threads=1
dc vpd 0.6 2.4 1m
let current = i(vfd)
meas dc channel when current=10p fall=1
meas dc channel_nanoamp when current=1n fall=1

let fdlow = vrst - swing
let below = fdlow - channel
let above = channel - vpin
echo "tg_channel_v = $&channel"
echo "tg_channel_1na_v = $&channel_nanoamp"
echo "tg_margin_fd_v = $&below"
echo "tg_margin_pin_v = $&above"
.endc
.end
