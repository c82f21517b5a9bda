* ============================================================================
* core_ratio.sp   gain ratio of the core after four row histories
* ============================================================================

* rows after the power-up flush:
*   0 dark     1 dark     2 200 e-   3 lit      4 dark
*   5 dark     6 lit      7 dark     8 200 e-   9 overload
*  10 dark    11 200 e-
* Row 2 reads a packet after power-up and two dark rows, row 8 a packet
* after lit rows, and row 11 a packet after four unity full scales and a
* dark row. The second pair of runs stands for a lit row followed by
* long darkness: its lit packet arrives while the power-up flush holds the
* transfer gate on with fd in reset, and the gate stays on for 400 us, the
* transfer time of about 200 dark rows. Its row 0 is dark and row 1 holds
* the packet. Every packet is read against the same rows without it (runs
* ref and dref). Row 1 of run pkt carries known test charges on fd, one
* with the loop open at 6 us and one in unity gain at 22 us, which give
* C_FD of each range as charge over step.
.param tclk  = 100n
.param trow  = {400*tclk}
.param qlit  = 6000
.param qover = 30000
.param q0 = 0  q1 = 0       q2 = 200  q3 = {qlit}
.param q4 = 0  q5 = 0       q6 = {qlit}  q7 = 0
.param qtest = 200
.param itest = {qtest*1.602177e-19/100n}

.include $ROOT/benches/core_rig.inc

.param q8 = 200  q9 = {qover}  q11 = 200

* test charges, 100 ns each
.param topen  = {tstart+1*trow+6u}
.param tunity = {tstart+1*trow+22u}
itest xcore.xpix.fd 0 pwl(0 0 {topen} 0 {topen+5n} {itest} {topen+105n} {itest}
+ {topen+110n} 0 {tunity} 0 {tunity+5n} {itest} {tunity+105n} {itest} {tunity+110n} 0)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* After power-up, after lit rows and after an overload
* ----------------------------------------------------------------------------

tran 20n 521u 0 200n
let rows = 12
set run = pkt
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
destroy all

alterparam q2=0
alterparam q8=0
alterparam q11=0
reset
tran 20n 521u 0 200n
let rows = 12
set run = ref
.include $ROOT/benches/rows.inc
destroy all

* ----------------------------------------------------------------------------
* After a lit row and long darkness
* ----------------------------------------------------------------------------

alterparam tflush=400u
alterparam qtest=0
alterparam qflush=6000
alterparam q1=200
alterparam q2=0
reset
tran 20n 481u 0 200n
let rows = 2
set run = dpkt
.include $ROOT/benches/rows.inc
destroy all

alterparam q1=0
reset
tran 20n 481u 0 200n
let rows = 2
set run = dref
.include $ROOT/benches/rows.inc
.endc
.end
