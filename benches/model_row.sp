* ============================================================================
* model_row.sp   transistor rows and test charges for the channel model
* ============================================================================

* rows: dark, dark, priming packet, test-charge row, dark, 200 e-, as in the
* ratio bench. Row 3 carries no packet. A known charge of qtest electrons
* is put on fd at 6 us with the loop open and again at 22 us in unity gain,
* so the fd steps give C_FD in both ranges as charge over step.
.param tclk  = 100n
.param trow  = {400*tclk}
.param q0 = 0     q1 = 0  q2 = 6000  q3 = 0
.param q4 = 0     q5 = 200  q6 = 0  q7 = 0
.param qtest = 100
.param itest = {qtest*1.602177e-19/100n}

.include $ROOT/benches/core_rig.inc

* test charges, 100 ns each
.param topen  = {tstart+3*trow+6u}
.param tunity = {tstart+3*trow+22u}
itest xcore.xpix.fd 0 pwl(0 0 {topen} 0 {topen+5n} {itest} {topen+105n} {itest}
+ {topen+110n} 0 {tunity} 0 {tunity+5n} {itest} {tunity+105n} {itest} {tunity+110n} 0)

.save v(xcore.xpix.inn)

.control
set num_threads=1
tran 20n 244u 0 200n
let rows = 6
set run = row
.include $ROOT/benches/rows.inc

* fd steps of the test charges
unlet ttest
meas tran ttest when v(sel)=1.5 rise=4 > /dev/null
let topen_a  = ttest + 5.9u
let topen_b  = ttest + 11.9u
let tunity_a = ttest + 21.9u
let tunity_b = ttest + 26.9u
unlet vopa vopb vuna vunb
meas tran vopa find v(xcore.xpix.fd) at=$&topen_a > /dev/null
meas tran vopb find v(xcore.xpix.fd) at=$&topen_b > /dev/null
meas tran vuna find v(xcore.xpix.fd) at=$&tunity_a > /dev/null
meas tran vunb find v(xcore.xpix.fd) at=$&tunity_b > /dev/null
let stepopen  = vopa - vopb
let stepunity = vuna - vunb
echo test_charge_e = 100
echo test_step_open_v = $&stepopen
echo test_step_unity_v = $&stepunity

* levels of the dark row before the packet's row
unlet tdark vfdr vcolr vcolo vfdh vinnh vcolh thrs thss
meas tran tdark when v(sel)=1.5 rise=5 > /dev/null
let treleased = tdark + 4.9u
let theld     = tdark + 11.9u
meas tran vfdr  find v(xcore.xpix.fd) at=$&treleased > /dev/null
meas tran vcolr find v(col) at=$&treleased > /dev/null
meas tran vfdh  find v(xcore.xpix.fd) at=$&theld > /dev/null
meas tran vinnh find v(xcore.xpix.inn) at=$&theld > /dev/null
meas tran vcolh find v(col) at=$&theld > /dev/null
meas tran thrs  when v(hrg)=1.5 fall=5 > /dev/null
meas tran thss  when v(hsg)=1.5 fall=5 > /dev/null
let interval_us = (thss - thrs) * 1e6
let unityoffset = vcolr - vfdr
echo fd_released_v = $&vfdr
echo unity_offset_v = $&unityoffset
echo held_col_v = $&vcolh
echo held_fd_v = $&vfdh
echo held_inn_v = $&vinnh
echo cds_interval_us = $&interval_us
echo packet_e = 200

* column of the packet's row settling after the transfer, 1 us apart
unlet tsignal vset1 vset2 vset3
meas tran tsignal when v(sel)=1.5 rise=6 > /dev/null
let tset1 = tsignal + 16u
let tset2 = tsignal + 17u
let tset3 = tsignal + 18u
meas tran vset1 find v(col) at=$&tset1 > /dev/null
meas tran vset2 find v(col) at=$&tset2 > /dev/null
meas tran vset3 find v(col) at=$&tset3 > /dev/null
echo settle_16us_v = $&vset1
echo settle_17us_v = $&vset2
echo settle_18us_v = $&vset3
.endc
.end
