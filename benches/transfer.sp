* ============================================================================
* transfer.sp   charge moved onto fd after dark and bright rows
* ============================================================================

.include $ROOT/benches/photodiode.inc

.param vrst = 2.45 vtg = 2.1
.param qe = 1.602e-19 texp0 = 1u texp1 = 3.8u trow = 40u tflush = 40u
.param qtest = 2000
.csparam qtest = {qtest}

.option gmin=1e-15

* The charge count needs a tighter tolerance than the channel benches. At
* reltol=1e-3 an empty row reads several electrons.
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

* Every supply ramps up from zero, so the operating point is the trivial one
* and the pixel powers up in the transient.
vdda    vdda    0       pwl(0 0 100n {vdd})
vrsts   vrsts   0       pwl(0 0 100n {vrst})
rrst    vrsts   vrst    1k
vpins   vpin_s  0       pwl(0 0 100n {vpin})
rpin    vpin_s  vpin    10k

* 5 uA reference with its 10 Mohm output resistance
iref    vdda    iref    pwl(0 0 100n 5u)
rref    vdda    iref    10meg
xbias   vdda    0       iref    coltail vbn     vbc     colbias

* ----------------------------------------------------------------------------
* Row controls, 40 us a row
* ----------------------------------------------------------------------------

* Gates with two pulses a row are driven by two sources in series. The rows
* start after the power-up reset of tflush, through which the sequencer
* holds tx on with fd in reset, and row 0 is read too.
vsel    sels    0       pulse(0 {vdd} {tflush} 5n 5n 35.995u {trow})
vrstb   rstbs   rstb2   pulse(0 {vdd} {tflush+4u} 5n 5n 32.095u {trow})
vrstb2  rstb2   0       pulse(0 {-vdd} {tflush+27u} 5n 5n 1.995u {trow})
vrstn   rsts    rstn2   pulse({vdd} 0 {tflush+4u} 5n 5n 32.095u {trow})
vrstn2  rstn2   0       pulse(0 {vdd} {tflush+27u} 5n 5n 1.995u {trow})
vazb    azbs    0       pulse(0 {vdd} {tflush+21u} 5n 5n 15.095u {trow})

* The charge is counted in unity gain, so fb stays closed. In the open loop
* the column clips beyond about 40 mV at fd, which took fd's capacitance
* from 2.35 fF for a 200 e- test charge to 2.20 fF for 2,000 e- and left fd
* settling with the column for 2 us after the gate's edge (typical). In
* unity gain a test charge of 200 to 4,000 e- gives the same C_FD within
* 0.1 %, and 1.2 % more at fd 0.6 V lower.
vfbb    fbbs    0       0
vtxf    txf     0       pwl(0 0 100n {vtg} {tflush} {vtg} {tflush+5n} 0)
vtx     txs     txf     pulse(0 {vtg} {tflush+12u} 5n 5n 1.995u {trow})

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
xpix    vdda    0       vrst    pd      col     coltail sel     tx      rst     rstb    fbb     azb     pixel
xcol    col     0       cap_cmim     w=30.5u l=30.5u

xpd     pd      0       vpin    empty   photodiode
vempty  empty   0       pwl(0 1 200n 1 205n 0)

* ----------------------------------------------------------------------------
* Packets and the test charge
* ----------------------------------------------------------------------------

* exposure inside each row, before its transfer
* rows: 0 (8000, right after the power-up reset), 1 (0), 2 (0, then the
* test charge), 3 (200), 4 (8000), 5 (200), 6 (2000)
.param i200 = {200*qe/(texp1-texp0)}
.param i2k  = {2000*qe/(texp1-texp0)}
.param i8k  = {8000*qe/(texp1-texp0)}
ipd     pd      0       pwl(0 0
+       {tflush+0*trow+texp0} 0 {tflush+0*trow+texp0+5n} {i8k}  {tflush+0*trow+texp1} {i8k}  {tflush+0*trow+texp1+5n} 0
+       {tflush+3*trow+texp0} 0 {tflush+3*trow+texp0+5n} {i200} {tflush+3*trow+texp1} {i200} {tflush+3*trow+texp1+5n} 0
+       {tflush+4*trow+texp0} 0 {tflush+4*trow+texp0+5n} {i8k}  {tflush+4*trow+texp1} {i8k}  {tflush+4*trow+texp1+5n} 0
+       {tflush+5*trow+texp0} 0 {tflush+5*trow+texp0+5n} {i200} {tflush+5*trow+texp1} {i200} {tflush+5*trow+texp1+5n} 0
+       {tflush+6*trow+texp0} 0 {tflush+6*trow+texp0+5n} {i2k}  {tflush+6*trow+texp1} {i2k}  {tflush+6*trow+texp1+5n} 0)

* test charge on fd
* A bench current pulse draws qtest electrons' worth off fd at 16 us of
* row 2, while fd floats in the same state as during a transfer.
.param itest = {qtest*qe/0.5u}
itest   xpix.fd 0       pwl(0 0 {tflush+2*trow+16u} 0 {tflush+2*trow+16u+5n} {itest}
+                           {tflush+2*trow+16.5u} {itest} {tflush+2*trow+16.5u+5n} 0)

.control
set num_threads=1
save v(xpix.fd) v(col)
tran 5n 320u 0 20n

* ----------------------------------------------------------------------------
* fd steps, averaged over 0.9 us on each side of each transfer
* ----------------------------------------------------------------------------

let step = vector(7)
let row = 0
while row < 7
  let a0 = 40u + row * 40u + 11.0u
  let a1 = 40u + row * 40u + 11.9u
  let b0 = 40u + row * 40u + 15.0u
  let b1 = 40u + row * 40u + 15.9u
  meas tran before avg v(xpix.fd) from=$&a0 to=$&a1
  meas tran after  avg v(xpix.fd) from=$&b0 to=$&b1
  let step[row] = before - after
  let row = row + 1
end

* ----------------------------------------------------------------------------
* C_FD from the test charge, and the charge that each transfer moved
* ----------------------------------------------------------------------------

meas tran testbefore avg v(xpix.fd) from=135.0u to=135.9u
meas tran testafter  avg v(xpix.fd) from=137.0u to=137.9u
let fdcap = qtest * 1.602e-19 / (testbefore - testafter)
let moved = step * fdcap / 1.602e-19

let n8kp  = moved[0]
let n0b   = moved[1]
let n0d   = moved[2]
let n200d = moved[3]
let n8k   = moved[4]
let n200b = moved[5]
let n2k   = moved[6]

* Empty rows are judged against 200 e-, the smallest packet.
let err = vector(7)
let err[0] = abs(n0d) / 200 * 100
let err[1] = abs(n200d - 200) / 200 * 100
let err[2] = abs(n0b) / 200 * 100
let err[3] = abs(n200b - 200) / 200 * 100
let err[4] = abs(n2k - 2000) / 2000 * 100
let err[5] = abs(n8k - 8000) / 8000 * 100
let err[6] = abs(n8kp - 8000) / 8000 * 100
let worst = vecmax(err)

let fdff = fdcap * 1e15
meas tran fdlow min v(xpix.fd) from=211.9u to=215u

echo "fd_cap_ff = $&fdff"
echo "moved_8000_after_power_up_e = $&n8kp"
echo "moved_0_after_bright_e = $&n0b"
echo "moved_0_after_dark_e = $&n0d"
echo "moved_200_after_dark_e = $&n200d"
echo "moved_8000_e = $&n8k"
echo "moved_200_after_bright_e = $&n200b"
echo "moved_2000_e = $&n2k"
echo "transfer_error_pct = $&worst"
echo "fd_low_8000_v = $&fdlow"
.endc
.end
