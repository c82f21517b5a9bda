* ============================================================================
* photodiode.sp   bench photodiode with the transfer gate as drawn
* ============================================================================

.include $ROOT/benches/photodiode.inc

.param vrst = 2.45 vtg = 2.1
.param qe = 1.602e-19
.param trow = 40u texp0 = 1u texp1 = 3.8u
.param packet = 2000 flood = 30000

* The element's charge is read to a tenth of an electron (16 uV of its
* state), so the tolerances are tighter than the channel's.
.option reltol=1e-5 abstol=1e-14 chgtol=1e-19 gmin=1e-15

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vpins   vpin_s  0       {vpin}
rpin    vpin_s  vpin    10k

* fd held in reset, metered
vfds    fd_s    0       {vrst}
vfd     fd_s    fd      0

* tx on the vtg rail, 2 ns edges through 1 kohm, at 12 to 14 us of each row
vtxs    tx_s    0       pulse(0 {vtg} 12u 2n 2n 2u {trow})
rtx     tx_s    tx      1k

* ----------------------------------------------------------------------------
* Transfer gate and photodiode
* ----------------------------------------------------------------------------

* The gate as drawn: one 0.3/0.45 um finger with its least source island.
xmtx    fd      tx      pd      0       sg13_hv_nmos w=0.3u l=0.45u
+       as=0.102p ps=1.28u ad=0.051p pd=0.64u

xpd     pd      0       vpin    empty   photodiode
vempty  empty   0       pwl(0 1 200n 1 205n 0)

* exposure, rows 0 to 9
* Row 0 primes the source island, which starts at the pinning level and is
* lifted above the gate's channel by the gate's own edge. Row 1 is dark,
* row 2 holds a known packet, rows 3 to 7 are dark, row 8 floods the well
* with several full wells while tx is low, and row 9 is dark.
.param ipacket = {packet*qe/(texp1-texp0)}
.param iflood  = {flood*qe/(texp1-texp0)}
ipd     pd      0       pwl(0 0
+       {0*trow+texp0} 0 {0*trow+texp0+5n} {ipacket}
+       {0*trow+texp1} {ipacket} {0*trow+texp1+5n} 0
+       {2*trow+texp0} 0 {2*trow+texp0+5n} {ipacket}
+       {2*trow+texp1} {ipacket} {2*trow+texp1+5n} 0
+       {8*trow+texp0} 0 {8*trow+texp0+5n} {iflood}
+       {8*trow+texp1} {iflood} {8*trow+texp1+5n} 0)

* charge into fd, integrated on 1 fF
fcount  0       count   vfd     1
ccount  count   0       1f
rcount  count   0       1e18
.ic v(count)=0

.control
set num_threads=1
save v(xpd.stored) v(count)
tran 2n 400u 0 20n

let fc = 1e-15 / 1.602e-19

* ----------------------------------------------------------------------------
* Element at the end of each transfer, charge into fd over each transfer
* ----------------------------------------------------------------------------

* Between transfers the element also holds the image of the gate's overlap
* charge, which it shares with the source island below the pinning level,
* so its state there follows the island's lag. At the end of a transfer it
* is empty, and that state is compared from row to row.
let empty = vector(10)
let moved = vector(10)
let row = 0
while row < 10
  let before = row * 40u + 11.9u
  let end = row * 40u + 13.9u
  let after = row * 40u + 16u
  meas tran qa find v(xpd.stored) at=$&end
  meas tran ca find v(count) at=$&before
  meas tran cb find v(count) at=$&after
  let empty[row] = qa * fc
  let moved[row] = (cb - ca) * fc
  let row = row + 1
end

* known packet: the element after its transfer against the row before
let left = empty[2] - empty[1]

* dark rows 3 to 7 and 9: net charge that the element gives up in each
let drain = vector(6)
let drain[0] = empty[2] - empty[3]
let drain[1] = empty[3] - empty[4]
let drain[2] = empty[4] - empty[5]
let drain[3] = empty[5] - empty[6]
let drain[4] = empty[6] - empty[7]
let drain[5] = empty[8] - empty[9]
let worst = vecmax(abs(drain))

* flood: what the element holds just before the transfer, and what passed
* the gate's off barrier into fd since the exposure began
meas tran full find v(xpd.stored) at=331.9u
meas tran cf0 find v(count) at=320.5u
meas tran cf1 find v(count) at=331.9u
let full = full * fc
let spill = (cf1 - cf0) * fc
let floodleft = empty[8] - empty[7]

let packetmoved = moved[2]
let drainfirst  = drain[0]
let drainfifth  = drain[4]
let drainflood  = drain[5]
let lagfirst    = moved[3]
let lagsecond   = moved[4]
let lagfifth    = moved[7]
let floodmoved  = moved[8]

echo "packet_left_e = $&left"
echo "packet_moved_e = $&packetmoved"
echo "dark_drain_1_e = $&drainfirst"
echo "dark_drain_5_e = $&drainfifth"
echo "dark_drain_flood_e = $&drainflood"
echo "dark_drain_e = $&worst"
echo "lag_1_e = $&lagfirst"
echo "lag_2_e = $&lagsecond"
echo "lag_5_e = $&lagfifth"
echo "full_well_e = $&full"
echo "spill_e = $&spill"
echo "flood_moved_e = $&floodmoved"
echo "flood_left_e = $&floodleft"
.endc
.end
