* ============================================================================
* dark_after_lit.sp   dark rows and 200 e- packets after lit rows
* ============================================================================

* rows:  0 lit      1 dark     2 200 e-   3 lit      4 dark
*        5 dark     6 dark     7 200 e-   8 lit      9 dark
*       10 dark    11 dark    12 dark    13 dark    14 dark
* Row 1 is the first dark row after a lit row and row 14 the sixth. The
* 200 e- packets follow one (row 2) and three (row 7) dark rows. Row 11
* carries a known test charge on fd with the loop open, before its transfer.
.param tclk  = 100n
.param trow  = {400*tclk}
.param qlit  = 3000
.param q0 = {qlit}  q1 = 0  q2 = 200  q3 = {qlit}
.param q4 = 0       q5 = 0  q6 = 0    q7 = 200

.include $ROOT/benches/core_rig.inc

.param q8 = {qlit}

* test charge, 100 ns at 6 us of row 11
.param qtest = 200
.param itest = {qtest*1.602177e-19/100n}
.param ttest = {tstart+11*trow+6u}
itest xcore.xpix.fd 0 pwl(0 0 {ttest} 0 {ttest+5n} {itest} {ttest+105n} {itest}
+ {ttest+110n} 0)

.save v(pd)

.control
set num_threads=1
tran 20n 644u 0 200n
let rows = 15
set run = row
.include $ROOT/benches/rows.inc

* fd step of the test charge
unlet trowtest vtesta vtestb
meas tran trowtest when v(sel)=1.5 rise=12 > /dev/null
let ttesta = trowtest + 5.9u
let ttestb = trowtest + 11.9u
meas tran vtesta find v(xcore.xpix.fd) at=$&ttesta > /dev/null
meas tran vtestb find v(xcore.xpix.fd) at=$&ttestb > /dev/null
let teststep = vtesta - vtestb
echo test_charge_e = 200
echo test_step_open_v = $&teststep

* pd at the end of the transfer pulse, lit row 8 and the dark rows after it
let row = 8
while row < rows
  let rise = row + 1
  set r = "$&row"
  unlet trowpd vpdon
  meas tran trowpd when v(sel)=1.5 rise=$&rise > /dev/null
  let tpdon = trowpd + 13.9u
  meas tran vpdon find v(pd) at=$&tpdon > /dev/null
  echo row_pdon_$r = $&vpdon
  let row = row + 1
end
.endc
.end
