* noise.sp   high-range noise from .noise with the double-sampling transfer

* rows of the reference channel: flush, dark, 200 e-
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 2000  q1 = 0  q2 = 200  q3 = 0
.param q4 = 0     q5 = 0  q6 = 0    q7 = 0

.include $ROOT/benches/rig.inc

* ----------------------------------------------------------------------------
* Second channel held in the high-range signal state
* ----------------------------------------------------------------------------

xnoise vdda vddd 0 vrstn vtgn vcmn irefn pdn coln poutn hrn hsn lrn lsn
+      n_on n_off n_on n_off n_off n_off n_off n_on n_off n_off channel
vnon   n_on_s 0 {vddd}
rnon   n_on_s n_on 1k
vnoff  n_off_s 0 0
rnoff  n_off_s n_off 1k
vvrstn vrstn_s 0 2.5
rvrstn vrstn_s vrstn 1k
vvtgn  vtgn_s  0 2.7
rvtgn  vtgn_s  vtgn 1k
vvcmn  vcmn_s  0 1.7
rvcmn  vcmn_s  vcmn 1k
iirefn vdda irefn 5u
rirefn irefn 0 100meg
xcoln  coln 0 cap_cmim w=25.8u l=25.8u
xpdn   pdn 0 vpin photodiode

* Bench-only inductors hold the floating nodes at their transient levels
* for the operating point and pass nothing in band.
lfd    vrstn xnoise.xcore.xpix.fd  1g
linn   coln  xnoise.xcore.xpix.inn 1g
linv   poutn xnoise.xcore.xpga.inv 1g

* test current for the fd-to-hold gain
ifd    0 xnoise.xcore.xpix.fd dc 0 ac 1

.save v(coln) v(hsn) v(xnoise.xcore.xpix.fd)

.control
set num_threads=1
tran 20n 124u
let rows = 3
set run = row
.include $ROOT/benches/rows.inc

* transient references: column before the loop opens, double-sampling interval
unlet vaz thrs thss
let taz = tfirst + 4.9u
meas tran vaz  find v(col) at=$&taz
meas tran thrs when v(xch.hrg)=1.5 fall=1
meas tran thss when v(xch.hsg)=1.5 fall=1
let interval_us = (thss - thrs) * 1e6
echo az_col_v = $&vaz
echo cds_interval_us = $&interval_us
echo packet_e = 200

* operating point and gain of the held channel
op
let vop = v(coln)
echo op_col_v = $&vop
ac lin 1 10k 10k
let gain = mag(v(hsn)) / mag(v(xnoise.xcore.xpix.fd))
echo ac_gain = $&gain

noise v(hsn) ifd dec 20 10 1g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
