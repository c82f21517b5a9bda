* ============================================================================
* pixel.spice   in-pixel 5T OTA with reset, transfer and feedback switches
* ============================================================================

* Bodies: NMOS on vss, PMOS on vdda (one shared n-well).

.subckt pixel vdda vss vrst pd out coltail sel tx rstb fbb azb

* input pair
* L is 0.5 um, shorter than the 0.75 um of the noise plan, so the open-loop
* gain stays inside 20 to 40 with fd anywhere from 1.8 to 2.5 V.
xm1     mir     fd      tail    vss     sg13_hv_nmos w=1.4u  l=0.5u          $ 0.7 um2 for 1/f noise at 4 fF of fd
xm2     out     inn     tail    vss     sg13_hv_nmos w=1.4u  l=0.5u          $ matched to M1

* mirror load, diode on the fd side
* The low overdrive of the wide mirror keeps M4 saturated with the column at
* 2.5 V and vdda at 3.0 V. Two fingers share one drain to halve its junction.
xm3     mir     mir     vdda    vdda    sg13_hv_pmos w=2u    l=0.4u  ng=2    $ low overdrive keeps M4 saturated
xm4     out     mir     vdda    vdda    sg13_hv_pmos w=2u    l=0.4u  ng=2    $ matched to M3, shared drain

* row select
xm5     tail    sel     coltail vss     sg13_hv_nmos w=1.4u  l=0.5u          $ switch, small drop at 10 uA

* fd capacitance
* The MIM capacitor brings the open-loop fd capacitance to about 4 fF, so a
* 10,000 e- packet leaves fd above the transfer gate channel potential.
xcfd    fd      vss     cap_cmim     w=1.14u l=1.14u                         $ 2.1 fF, sets the open-loop fd capacitance

* reset
* A minimum device, because its channel charge lands on fd when rstb rises.
* At 0.3/0.6 um it lifted fd about 190 mV above vrst, and the column with it.
xmrst   fd      rstb    vrst    vdda    sg13_hv_pmos w=0.15u l=0.4u          $ minimum, least channel charge on fd

* transfer gate
* The photodiode is the source, so there is no n+ source diffusion. The fd
* side keeps the kit's own junction for a single finger.
xmtx    fd      tx      pd      vss     sg13_hv_nmos w=0.15u l=1.2u          $ minimum width, little channel charge
+       as=1e-49 ps=1e-43 ad=0.051p pd=0.98u

* feedback and auto-zero
* Both switches hang on the column in the idle state (fb closed), so they are
* minimum devices.
xmfb    inn     fbb     out     vdda    sg13_hv_pmos w=0.15u l=0.4u          $ minimum, it hangs on the idle column
xmaz    caz     azb     inn     vdda    sg13_hv_pmos w=0.15u l=0.4u          $ minimum, its injection lands on caz

* auto-zero capacitor, inverted NMOS, about 200 fF
xmcaz   vss     caz     vss     vss     sg13_hv_nmos w=6.5u  l=6.5u          $ about 200 fF, small kT/C and droop

.ends
