* ============================================================================
* transfer.sp   charge moved by the transfer gate after a priming row
* ============================================================================

.include $ROOT/benches/photodiode.inc

.param vrst=2.45 vtg=2.7 vpin=2.0
.param q=1.602e-19 texp=2u

* The default gmin of 1 pS leaks about 2 mV/us off the floating fd and pd
* nodes, so it is lowered to a realistic junction leakage.
.option gmin=1e-15

* The charge count needs a tighter tolerance than the channel benches. At
* reltol=1e-3 an empty row reads about 30 e-.
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vrsts   vrsts   0       {vrst}
rrst    vrsts   vrst    1k
vpins   vpin    0       {vpin}

* 5 uA reference with its 10 Mohm output resistance
iref    vdda    iref    5u
rref    vdda    iref    10meg
xbias   vdda    0       iref    coltail vbn     vbc     colbias

* ----------------------------------------------------------------------------
* Row controls, 40 us a row
* ----------------------------------------------------------------------------

* Gates with two pulses a row are driven by two sources in series.
vsel    sels    0       pulse(0 {vdd} 0 5n 5n 35.995u 40u)
vrstb   rstbs   rstb2   pulse(0 {vdd} 4u 5n 5n 32.095u 40u)
vrstb2  rstb2   0       pulse(0 {-vdd} 27u 5n 5n 1.995u 40u)
vrstn   rsts    rstn2   pulse({vdd} 0 4u 5n 5n 32.095u 40u)
vrstn2  rstn2   0       pulse(0 {vdd} 27u 5n 5n 1.995u 40u)
vazb    azbs    0       pulse(0 {vdd} 21u 5n 5n 15.095u 40u)
vfbb    fbbs    fbb2    pulse(0 {vdd} 5u 5n 5n 16.095u 40u)
vfbb2   fbb2    0       pulse(0 {vdd} 36u 5n 5n 3.99u 40u)
vtx     txs     txs0    pulse(0 {vtg} 12u 5n 5n 1.995u 40u)

* start-up flush
* A packet of 1,600 e- at 0.2 us is emptied by one extra transfer pulse at
* 1 us, with fd still in reset. The operating point leaves the well empty at
* its pinning level, where the rising gate lifts pd above the channel and a
* small packet would never move, and a full transfer leaves pd at the channel
* potential as in every later row.
vflush  txs0    0       pulse(0 {vtg} 1u 5n 5n 1.995u 1)

* The transfer gate driver has 2 kohm of its own and 1 kohm in the vtg rail.
rsel    sels    sel     2k
rrstn   rsts    rst     2k
rrstb   rstbs   rstb    2k
razb    azbs    azb     2k
rfbb    fbbs    fbb     2k
rtx     txs     tx      3k

* ----------------------------------------------------------------------------
* Pixel, photodiode and column
* ----------------------------------------------------------------------------

* The column carries 1 pF of unselected pixels and the 400 fF PGA input
* capacitor.
xpix    vdda    0       vrst    pdgate  col     coltail sel     tx      rst     rstb    fbb     azb     pixel
xcol    col     0       cap_cmim     w=30.5u l=30.5u

* photodiode and its meter
* The transfer gate has no source diffusion, so all of the photodiode's own
* capacitance lies on this side of the meter. Only the gate's source overlap
* holds a share of the packet on the pixel side.
vmeter  pdgate  pd      0
xpd     pd      0       vpin    0       vrst    photodiode

* meter charge
* The meter current is integrated on 1 fF, so the count follows the
* simulator's own charge update. A trapezoid sum of the current missed up to
* 15% of a packet that moves during the 5 ns gate edge.
fcount  0       count   vmeter  1
ccount  count   0       1f
rcount  count   0       1e18
.ic v(count)=0

* exposure at 30 us of the row before each measured row
* rows: 0 dark, 1 (0 e-), 2 (200), 3 (8000), 4 (0), 5 (8000), 6 (200), 7 (2000)
* The bright packets stay under the bench photodiode's full well at every
* corner, near the unity range's full scale.
.param i200={200*q/texp} i8k={8000*q/texp} i2k={2000*q/texp}
iph     pd      0       pwl(0 0 0.2u 0 0.3u {i8k} 0.6u {i8k} 0.7u 0
+                           70u 0 70.1u {i200} 72u {i200} 72.1u 0
+                           110u 0 110.1u {i8k} 112u {i8k} 112.1u 0
+                           190u 0 190.1u {i8k} 192u {i8k} 192.1u 0
+                           230u 0 230.1u {i200} 232u {i200} 232.1u 0
+                           270u 0 270.1u {i2k} 272u {i2k} 272.1u 0)

.control
set num_threads=1
save v(col) v(pd) v(xpix.fd) v(count)
tran 5n 296u 0 20n

* ----------------------------------------------------------------------------
* Charge moved, over tx and 1 us after it
* ----------------------------------------------------------------------------

meas tran c0da   find v(count) at=51.9u
meas tran c0db   find v(count) at=55u
meas tran c200da find v(count) at=91.9u
meas tran c200db find v(count) at=95u
meas tran c8ka   find v(count) at=131.9u
meas tran c8kb   find v(count) at=135u
meas tran c0ba   find v(count) at=171.9u
meas tran c0bb   find v(count) at=175u
meas tran c200ba find v(count) at=251.9u
meas tran c200bb find v(count) at=255u
meas tran c2ka   find v(count) at=291.9u
meas tran c2kb   find v(count) at=295u

let e = 1.602e-19
let n0d   = (c0db-c0da)*1e-15/e
let n200d = (c200db-c200da)*1e-15/e
let n8k   = (c8kb-c8ka)*1e-15/e
let n0b   = (c0bb-c0ba)*1e-15/e
let n200b = (c200bb-c200ba)*1e-15/e
let n2k   = (c2kb-c2ka)*1e-15/e

let err = vector(6)
let err[0] = abs(n0d)/200*100
let err[1] = abs(n200d-200)/200*100
let err[2] = abs(n0b)/200*100
let err[3] = abs(n200b-200)/200*100
let err[4] = abs(n2k-2000)/2000*100
let err[5] = abs(n8k-8000)/8000*100
let worst = vecmax(err)

* ----------------------------------------------------------------------------
* Open-loop fd capacitance and the lowest fd
* ----------------------------------------------------------------------------

* The 200 e- row after the bright row is used, and fd is averaged over 0.8 us
* on each side of the pulse.
meas tran fdbefore avg v(xpix.fd) from=251.0u to=251.8u
meas tran fdafter  avg v(xpix.fd) from=255.0u to=255.8u
let fdcap = n200b*e/(fdbefore-fdafter)*1e15
meas tran fdlow min v(xpix.fd) from=131.9u to=135u

echo "moved_0_after_dark_e = $&n0d"
echo "moved_200_after_dark_e = $&n200d"
echo "moved_0_after_bright_e = $&n0b"
echo "moved_200_after_bright_e = $&n200b"
echo "moved_2000_e = $&n2k"
echo "moved_8000_e = $&n8k"
echo "transfer_error_pct = $&worst"
echo "fd_cap_ff = $&fdcap"
echo "fd_low_8000_v = $&fdlow"
.endc
.end
