* ============================================================================
* pixel.spice   in-pixel 5T OTA with reset, transfer and feedback switches
* ============================================================================

* Bodies: NMOS on vss, PMOS on vdda, except the reset switch (own n-well).

.subckt pixel vdda vss vrst pd out coltail sel tx rst rstb fbb azb

* input pair
* The pair's gate is about half of the open-loop fd capacitance, near the
* flicker optimum. L is near the shortest drawable, so that the pair's own
* output conductance holds the open-loop gain between 24 and 30.
xm1     mir     fd      tail    vss     sg13_hv_nmos w=1.6u  l=0.5u  ng=2    $ 0.8 um2, near the flicker optimum at 2.4 fF of fd
xm2     out     inn     tail    vss     sg13_hv_nmos w=1.6u  l=0.5u  ng=2    $ matched to M1, drain shared by two fingers

* mirror load, diode on the fd side
* Its gm is under half the pair's, so its flicker noise reaches fd divided
* by four or more, while its saturation voltage of 0.25 to 0.33 V keeps M4
* saturated with the column at vdda - 0.4 V. Two fingers share one drain to
* keep the junction on the column small.
xm3     mir     mir     vdda    vdda    sg13_hv_pmos w=0.8u  l=0.4u  ng=2    $ gm under half the pair's, saturated to vdda - 0.4 V
xm4     out     mir     vdda    vdda    sg13_hv_pmos w=0.8u  l=0.4u  ng=2    $ matched to M3, shared drain

* row select
xm5     tail    sel     coltail vss     sg13_hv_nmos w=0.6u  l=0.5u          $ small drop at 10 uA, small junction on the idle tail

* reset
* A CMOS pair, so the NMOS's falling gate takes back the charge that the
* PMOS's rising gate puts on fd, and fd leaves reset within about 30 mV of
* vrst. The PMOS sits in its own n-well at vrst, so its drain junction on
* fd has almost no bias in the dark and leaks far less at 105 C than one in
* the vdda well. The NMOS shares the transfer gate's drain diffusion.
xmrst   fd      rstb    vrst    vrst    sg13_hv_pmos w=0.3u  l=0.4u          $ least drawable, least channel charge on fd
xmrstn  fd      rst     vrst    vss     sg13_hv_nmos w=0.3u  l=0.45u         $ least drawable, cancels the PMOS's injection
+       as=0.102p ps=1.28u ad=0.051p pd=0.64u

* transfer gate
* The photodiode is the source. Its source island is the least that the kit
* draws (one contact, 0.34 by 0.30 um), and it belongs to the pixel, so the
* schematic carries it too: its junction, like the gate's overlap, is free
* capacitance above the pinning level that the gate drains after a lit row.
* The shortest drawable gate holds the least channel charge, which returns
* to fd and pd when it opens. Half of the shared fd diffusion is its drain.
xmtx    fd      tx      pd      vss     sg13_hv_nmos w=0.3u  l=0.45u         $ least drawable, least channel charge
+       as=0.102p ps=1.28u ad=0.051p pd=0.64u

* feedback and auto-zero
* Both switches hang on the column in the idle state (fb closed), so they are
* the least that the kit draws.
xmfb    inn     fbb     out     vdda    sg13_hv_pmos w=0.3u  l=0.4u          $ least drawable, it hangs on the idle column
xmaz    caz     azb     inn     vdda    sg13_hv_pmos w=0.3u  l=0.4u          $ least drawable, its injection lands on caz

* auto-zero capacitor, inverted NMOS, about 200 fF
xmcaz   vss     caz     vss     vss     sg13_hv_nmos w=6.5u  l=6.5u          $ about 200 fF, small kT/C and droop

.ends
