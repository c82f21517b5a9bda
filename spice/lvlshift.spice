* ============================================================================
* lvlshift.spice   cross-coupled level shifter, logic to switch rail
* ============================================================================

.subckt lvlshift vddd vrail vss in inb out outb

* vddd reaches no device here. It stays a port so that the channel netlist
* and a later layout with the input buffers keep the same pins.

* pull-downs, 1.08 V gate drive against the loads at 3.6 V
xpull_down_a   nodea  in     vss    vss    sg13_hv_nmos w=2u    l=0.45u  $ W/L 4.4, 30x the load
xpull_down_b   nodeb  inb    vss    vss    sg13_hv_nmos w=2u    l=0.45u  $ W/L 4.4, 30x the load

* cross-coupled loads
xload_a        nodea  nodeb  vrail  vrail  sg13_hv_pmos w=0.3u  l=2u     $ weak, so a hot ss pull-down wins at ff 3.6 V
xload_b        nodeb  nodea  vrail  vrail  sg13_hv_pmos w=0.3u  l=2u     $ weak, so a hot ss pull-down wins at ff 3.6 V

* output inverters, nodea low when in is high
xout_n         out    nodea  vss    vss    sg13_hv_nmos w=1u    l=0.45u  $ 20 fF gate load in a few ns
xout_p         out    nodea  vrail  vrail  sg13_hv_pmos w=2u    l=0.45u  $ twice the NMOS for hole mobility
xoutb_n        outb   nodeb  vss    vss    sg13_hv_nmos w=1u    l=0.45u  $ matches the out inverter
xoutb_p        outb   nodeb  vrail  vrail  sg13_hv_pmos w=2u    l=0.45u  $ matches the out inverter

.ends lvlshift
