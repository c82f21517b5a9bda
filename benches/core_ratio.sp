* ============================================================================
* core_ratio.sp   gain ratio of the core alone, switches from the testbench
* ============================================================================

* rows: lit, dark, dark, lit, dark, 200 e-. The dark row 2 and the packet's
* row 5 are both the second row after a lit row, so the dark row that is
* subtracted carries the same lag as the packet's row. Row 1 carries known
* test charges on fd, one with the loop open at 6 us and one in unity gain
* at 22 us, which give C_FD of each range as charge over step.
.param tclk  = 100n
.param trow  = {400*tclk}
.param q0 = 6000  q1 = 0  q2 = 0  q3 = 6000
.param q4 = 0     q5 = 200  q6 = 0  q7 = 0
.param qtest = 200
.param itest = {qtest*1.602177e-19/100n}

.include $ROOT/benches/core_rig.inc

* test charges, 100 ns each
.param topen  = {tstart+1*trow+6u}
.param tunity = {tstart+1*trow+22u}
itest xcore.xpix.fd 0 pwl(0 0 {topen} 0 {topen+5n} {itest} {topen+105n} {itest}
+ {topen+110n} 0 {tunity} 0 {tunity+5n} {itest} {tunity+105n} {itest} {tunity+110n} 0)

.control
set num_threads=1
tran 20n 244u 0 200n
let rows = 6
set run = row
.include $ROOT/benches/rows.inc

* fd steps of the test charges
unlet ttest vopa vopb vuna vunb
meas tran ttest when v(sel)=1.5 rise=2 > /dev/null
let topen_a  = ttest + 5.9u
let topen_b  = ttest + 11.9u
let tunity_a = ttest + 21.9u
let tunity_b = ttest + 26.9u
meas tran vopa find v(xcore.xpix.fd) at=$&topen_a > /dev/null
meas tran vopb find v(xcore.xpix.fd) at=$&topen_b > /dev/null
meas tran vuna find v(xcore.xpix.fd) at=$&tunity_a > /dev/null
meas tran vunb find v(xcore.xpix.fd) at=$&tunity_b > /dev/null
let stepopen  = vopa - vopb
let stepunity = vuna - vunb
echo test_charge_e = 200
echo test_step_open_v = $&stepopen
echo test_step_unity_v = $&stepunity
.endc
.end
