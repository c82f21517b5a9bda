* ============================================================================
* model_block.sp   test charges on fd for the channel model's pixel figures
* ============================================================================

* Two rows with the bench photodiode empty, so each transfer moves nothing.
* Row 0 puts qopen electrons on fd just after its transfer gate falls, as a
* packet of that size would land, and qunity electrons at 22 us in unity
* gain. Row 1 puts qlarge electrons on fd at the same instant, which takes
* the open-loop column to its lower clip and, when fd is reset at 27 us, ls
* near the PGA's lower limit. benches/model.py sets the three charges.
.param tclk  = 100n
.param trow  = {400*tclk}
.param q0 = 0     q1 = 0  q2 = 0  q3 = 0
.param q4 = 0     q5 = 0  q6 = 0  q7 = 0

.include $ROOT/benches/core_rig.inc

* test charges, 100 ns each
.param ttest  = 100n
.param topen  = {tstart+140*tclk+50n}
.param tunity = {tstart+220*tclk}
.param tlarge = {topen+trow}
itest xcore.xpix.fd 0 pwl(0 0
+ {topen}  0 {topen+5n}  {qopen*qe/ttest}  {topen+ttest}  {qopen*qe/ttest}  {topen+ttest+5n}  0
+ {tunity} 0 {tunity+5n} {qunity*qe/ttest} {tunity+ttest} {qunity*qe/ttest} {tunity+ttest+5n} 0
+ {tlarge} 0 {tlarge+5n} {qlarge*qe/ttest} {tlarge+ttest} {qlarge*qe/ttest} {tlarge+ttest+5n} 0)

.save v(xcore.xpix.inn)

.control
set num_threads=1
tran 20n 117.5u 0 200n
let rows = 2
set run = row
.include $ROOT/benches/rows.inc

unlet tfirst vfdr vcolr vfdh vinnh vcolh vuna vunb vcua vcub vset1 vset2 vset3
unlet thrs thss
meas tran tfirst when v(sel)=1.5 rise=1 > /dev/null
meas tran thrs   when v(hrg)=1.5 fall=1 > /dev/null
meas tran thss   when v(hsg)=1.5 fall=1 > /dev/null
let interval_us = (thss - thrs) * 1e6
echo cds_interval_us = $&interval_us

* fd released in unity gain, and the held state before the reference
let treleased = tfirst + 4.9u
let theld     = tfirst + 11.9u
meas tran vfdr  find v(xcore.xpix.fd) at=$&treleased > /dev/null
meas tran vcolr find v(col) at=$&treleased > /dev/null
meas tran vfdh  find v(xcore.xpix.fd) at=$&theld > /dev/null
meas tran vinnh find v(xcore.xpix.inn) at=$&theld > /dev/null
meas tran vcolh find v(col) at=$&theld > /dev/null
let unityoffset = vcolr - vfdr
echo fd_released_v = $&vfdr
echo unity_offset_v = $&unityoffset
echo held_fd_v = $&vfdh
echo held_inn_v = $&vinnh
echo held_col_v = $&vcolh

* unity-gain test charge: fd and column steps
let tunity_a = tfirst + 21.9u
let tunity_b = tfirst + 25.9u
meas tran vuna find v(xcore.xpix.fd) at=$&tunity_a > /dev/null
meas tran vunb find v(xcore.xpix.fd) at=$&tunity_b > /dev/null
meas tran vcua find v(col) at=$&tunity_a > /dev/null
meas tran vcub find v(col) at=$&tunity_b > /dev/null
let stepunity = vuna - vunb
let colunity  = vcua - vcub
echo unity_fd_step_v = $&stepunity
echo unity_col_step_v = $&colunity

* open-loop column settling after the test charge, 1 us apart
let tset1 = tfirst + 16u
let tset2 = tfirst + 17u
let tset3 = tfirst + 18u
meas tran vset1 find v(col) at=$&tset1 > /dev/null
meas tran vset2 find v(col) at=$&tset2 > /dev/null
meas tran vset3 find v(col) at=$&tset3 > /dev/null
echo settle_16us_v = $&vset1
echo settle_17us_v = $&vset2
echo settle_18us_v = $&vset3
.endc
.end
