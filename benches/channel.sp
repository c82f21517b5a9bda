* ============================================================================
* channel.sp   dark row and saturating packet through the whole channel
* ============================================================================

* rows: flush, priming, dark, priming, five times the high range's full scale
.param tclk = 100n
.param trow = {400*tclk}
.param q0 = 2000  q1 = 0  q2 = 0  q3 = 0
.param q4 = 2500   q5 = 0  q6 = 0  q7 = 0

.include $ROOT/benches/rig.inc

.control
set num_threads=1
tran 20n 204u
let rows = 5
set run = row
.include $ROOT/benches/rows.inc
.endc
.end
